=====================================
carom_word8: first signed-off cells
=====================================

1 Design
========

carom_word8 holds the test word ``10x1001x`` of tests/cases/word8.rom (most significant bit
first). Eight unit capacitors couple their bitlines to SUM, the drawn C_R ties SUM to VSS, and a
clocked neuron inverter on SUM drives MID into the clocked-CMOS latch. The sizes are those of
sizing/m8.toml, written by ``isearchsizer size --bits 8 --vdd 1.08 --target 4`` (doc/sizer.rst),
and are listed in the following table with cap_cmim values at typ from the kit's area and fringe
terms (kit.mim_ff).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
   * - unit cap_cmim C_1
     - 1.87 x 1.87 um (5.54 fF)
   * - drawn C_R
     - 9.21 x 1.87 um (26.72 fF, against (m - 1) C_1 = 38.81 fF)
   * - MNI / MPI (input pair)
     - 1 / 2.5 um, L 0.18 um, 1 and 2 fingers
   * - MNC / MPC (clock pair)
     - 4 / 10 um, L 0.13 um, 4 and 8 fingers
   * - MSW (reset switch)
     - 0.3 / 0.13 um
   * - latch forward / keeper
     - 0.5 / 1.0 um and 0.3 / 0.5 um, L 0.13 um

The word was first drawn from a hand estimate (3.6 um unit, 4 / 8 / 0.13 um inverter with MP_in
centred by the DC sweep of ``make first-cut``, data/first_cut_*), which met the word rows at tt,
ss and ff and missed every match at sf. The sizer replaced it with the least-area word that holds
margin/sigma of 4 at 1.08 V over the paired corners and the crossings. C_R and the wiring terms of
data/wiring.csv were settled by sizing, drawing, extracting and ``make wiring`` three times, until
sizing/m8.toml no longer changed.

2 Sign-off
==========

``signoff run signoff/carom.toml`` gives the results in the following table. The verdict is
SIGNOFF OPEN, every open item being listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Area
     - Wiring (pex)
   * - carom_bit0, carom_bit1, carom_bitx
     - clean
     - 1 device, 4 ports
     - 14.8 um2
     - 2.47 to 2.56 fF
   * - carom_det8
     - clean
     - 6 devices, 7 ports
     - 200.8 um2
     - 16.5 fF
   * - carom_latch
     - clean
     - 12 devices, 7 ports
     - 104.3 um2
     - 19.0 fF
   * - carom_word8
     - clean
     - 26 devices, 25 ports
     - 555.7 um2
     - 56.1 fF

3 Word bench
============

benches/word.sp runs 31 searches on the extracted word: all-match after all-mismatch, D_H = 1 at
each of the six stored bits after a match, match after match and after D_H = 1, D_H = 1 after
D_H = 1 and after all-mismatch, each don't-care bit searched as 0 and 1, a masked mismatch, and
one match with CLK high 40 ns longer. The figures of ``signoff run signoff/carom.toml`` at 1.2 V,
27 C are listed in the following table. phi_F is v(SUM) as LAT falls, and the margins are taken
against the inverter's DC trip in data/trip.csv (0.5899, 0.5928 and 0.5881 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - wrong_outputs
     - hold_errors
     - history_spread_mv
     - phi_F(0)
     - phi_F(1)
     - margin hi / lo
   * - tt / typ
     - 0
     - 0
     - 0.00
     - 0.6212 V
     - 0.5625 V
     - 31.3 / 27.4 mV
   * - ss / wcs
     - 0
     - 0
     - 0.00
     - 0.6311 V
     - 0.5705 V
     - 38.3 / 22.3 mV
   * - ff / bcs
     - 0
     - 0
     - 0.00
     - 0.6107 V
     - 0.5533 V
     - 22.6 / 34.8 mV

4 Equation (1) at one point
===========================

``python study/equation_one.py`` reads every capacitance on SUM from the extracted netlist of
the same run (71.1 fF of cap_cmim and 8.5 fF of wiring at typ, 0.79 fF of it to MID by make wiring), takes
Q_g(V), MID(V), Q_sw(V) and Q_inj of the word's inverter and switch from the characterisation
tables, and solves equation (1), with the gate charge held in C_R,eff as the balance of equation
(4) puts it, for the searches 1 and 2 at each corner. The results are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Quantity
     - Equation (1)
     - ngspice, extracted
     - Difference
   * - tt / typ
     - phi_F(0)
     - 0.6240 V
     - 0.6212 V
     - 2.7 mV
   * - tt / typ
     - phi_F(1)
     - 0.5638 V
     - 0.5625 V
     - 1.3 mV
   * - ss / wcs
     - phi_F(0)
     - 0.6339 V
     - 0.6311 V
     - 2.8 mV
   * - ss / wcs
     - phi_F(1)
     - 0.5715 V
     - 0.5705 V
     - 1.0 mV
   * - ff / bcs
     - phi_F(0)
     - 0.6132 V
     - 0.6107 V
     - 2.6 mV
   * - ff / bcs
     - phi_F(1)
     - 0.5546 V
     - 0.5533 V
     - 1.3 mV

The step agrees within 1.5 mV of 58.7 mV at tt.

5 Corner crossings
==================

``signoff sim signoff/crossings.toml word --corner NAME`` was run once for each corner below,
outside CI. Every run gave 0 wrong outputs, 0 hold errors and a history spread of 0.00 mV. The
margins against the trip of data/trip.csv, with the sizer's prediction from the same tables, are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - Margin hi / lo, extracted
     - Margin hi / lo, sizer
   * - ss_cold_low
     - ss / wcs, 1.08 V, -40 C
     - 31.5 / 20.9 mV
     - 34.1 / 20.0 mV
   * - ff_hot_low
     - ff / bcs, 1.08 V, 125 C
     - 16.8 / 37.6 mV
     - 18.6 / 36.9 mV
   * - ss_bcs
     - ss / bcs, 1.2 V, 27 C
     - 21.5 / 34.2 mV
     - 24.5 / 33.1 mV
   * - ff_wcs
     - ff / wcs, 1.2 V, 27 C
     - 39.7 / 22.5 mV
     - 42.3 / 21.5 mV
   * - sf
     - sf / typ, 1.2 V, 27 C
     - 8.1 / 55.2 mV
     - 10.2 / 54.0 mV
   * - sf_low
     - sf / typ, 1.08 V, 27 C
     - 5.8 / 51.9 mV
     - 7.7 / 50.9 mV
   * - sf_cold_low
     - sf / typ, 1.08 V, -40 C
     - 4.1 / 53.6 mV
     - 6.2 / 52.6 mV
   * - sf_hot_low
     - sf / typ, 1.08 V, 125 C
     - 2.7 / 57.6 mV
     - 4.4 / 56.5 mV
   * - sf_cold_high
     - sf / typ, 1.32 V, -40 C
     - 8.0 / 61.3 mV
     - 10.2 / 60.0 mV
   * - sf_hot_high
     - sf / typ, 1.32 V, 125 C
     - 6.4 / 66.2 mV
     - 8.5 / 64.9 mV
   * - fs
     - fs / typ, 1.2 V, 27 C
     - 59.4 / 5.5 mV
     - 62.4 / 4.1 mV
   * - fs_low
     - fs / typ, 1.08 V, 27 C
     - 56.0 / 3.2 mV
     - 58.7 / 1.7 mV
   * - fs_cold_low
     - fs / typ, 1.08 V, -40 C
     - 50.8 / 6.0 mV
     - 53.5 / 4.6 mV
   * - fs_hot_low
     - fs / typ, 1.08 V, 125 C
     - 55.3 / 4.5 mV
     - 57.7 / 3.3 mV
   * - fs_cold_high
     - fs / typ, 1.32 V, -40 C
     - 56.4 / 11.4 mV
     - 59.6 / 10.4 mV
   * - fs_hot_high
     - fs / typ, 1.32 V, 125 C
     - 61.6 / 10.1 mV
     - 64.5 / 9.0 mV

The sized word passes at every skewed corner, where the hand-estimate word missed every match at
sf. The margins there are a fraction of the trip sigma (4.6 mV at ss, 1.08 V): 2.7 mV at sf,
1.08 V, 125 C and 3.2 mV at fs, 1.08 V, 27 C, before mismatch. This is case 2 of the second review
(doc/design_review.rst) and stays open in signoff/pending until the autozeroed detector holds the
skewed corners with margin.
