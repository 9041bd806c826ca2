=====================================
carom_word8: first signed-off cells
=====================================

1 Design
========

carom_word8 holds the test word ``10x1001x`` of tests/cases/word8.rom (most significant bit
first). Eight unit capacitors couple their bitlines to SUM, the drawn C_R ties SUM to VSS, and a
clocked neuron inverter on SUM drives MID into the clocked-CMOS latch. The sizes are the first cut
of sizing/m8.toml, listed in the following table with cap_cmim values from the kit's typical
area and fringe terms (kit.mim_ff).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
   * - unit cap_cmim C_1
     - 3.6 x 3.6 um (20.0 fF at typ)
   * - drawn C_R
     - 20.75 x 3.6 um (114.0 fF at typ)
   * - MNI / MPI (input pair)
     - 4 / 8 um, L 0.13 um, 2 um fingers
   * - MNC / MPC (clock pair)
     - 16 / 32 um, L 0.13 um
   * - MSW (reset switch)
     - 0.3 / 0.13 um
   * - latch forward / keeper
     - 0.5 / 1.0 um and 0.3 / 0.5 um, L 0.13 um

MP_in was centred by a DC sweep of the clocked inverter (make first-cut): the trip is 0.6004 V
at tt, 27 C, 1.2 V. C_R was first set on the schematic word (20 um, make first-cut) and then lengthened to
20.75 um so that the mean of phi_F(0) and phi_F(1) of the extracted word sits on the trip
(``signoff sim signoff/carom.toml word --corner tt``, recorded in sizing/m8.toml).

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
     - 31.2 um2
     - 3.5 to 3.7 fF
   * - carom_det8
     - clean
     - 6 devices, 7 ports
     - 402.8 um2
     - 29.7 fF
   * - carom_latch
     - clean
     - 12 devices, 7 ports
     - 120.4 um2
     - 17.9 fF
   * - carom_word8
     - clean
     - 26 devices, 25 ports
     - 957.5 um2
     - 77.4 fF

3 Word bench
============

benches/word.sp runs 31 searches on the extracted word: all-match after all-mismatch, D_H = 1 at
each of the six stored bits after a match, match after match and after D_H = 1, D_H = 1 after
D_H = 1 and after all-mismatch, each don't-care bit searched as 0 and 1, a masked mismatch, and
one match with CLK high 40 ns longer. The figures of ``signoff run signoff/carom.toml`` at 1.2 V,
27 C are listed in the following table. phi_F is v(SUM) as LAT falls.

.. list-table::
   :header-rows: 1

   * - Corner
     - wrong_outputs
     - hold_errors
     - history_spread_mv
     - phi_F(0)
     - phi_F(1)
   * - tt / typ
     - 0
     - 0
     - 0.00
     - 0.6330 V
     - 0.5675 V
   * - ss / wcs
     - 0
     - 0
     - 0.00
     - 0.6371 V
     - 0.5716 V
   * - ff / bcs
     - 0
     - 0
     - 0.00
     - 0.6282 V
     - 0.5624 V

Against the schematic trips of data/first_cut_corners.csv (0.6004 V, 0.5939 V, 0.6032 V) the
match side leads by 32.6, 43.2 and 25.0 mV and the D_H = 1 side by 32.9, 22.3 and 40.8 mV.

4 Equation (1) at one point
===========================

``python study/equation_one.py`` reads the capacitors on SUM from the extracted netlist of the
same run (274.1 fF of cap_cmim, 12.8 fF of wiring), takes Q_g(V) of the enabled inverter from
data/first_cut_charge.csv, and solves equation (1) for the tt searches 1 and 2. The results are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation (1)
     - ngspice, extracted
     - Difference
   * - phi_F(0)
     - 0.6216 V
     - 0.6330 V
     - -11.4 mV
   * - phi_F(1)
     - 0.5554 V
     - 0.5675 V
     - -12.1 mV

The step agrees within 0.7 mV. The common 12 mV offset is within the coarse Q_g table (four
points, with the Miller peak between 0.55 V and 0.65 V) and the coupling to MID, which the
equation takes as still.

5 Corner crossings
==================

``signoff sim signoff/crossings.toml word --corner NAME`` was run once for each corner below,
outside CI. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - wrong_outputs
     - history_spread_mv
   * - ss_cold_low
     - ss / wcs, 1.08 V, -40 C
     - 0
     - 0.00
   * - ff_hot_low
     - ff / bcs, 1.08 V, 125 C
     - 0
     - 0.00
   * - ss_bcs
     - ss / bcs, 1.2 V, 27 C
     - 0
     - 0.00
   * - ff_wcs
     - ff / wcs, 1.2 V, 27 C
     - 0
     - 0.00
   * - fs
     - fs / typ, 1.2 V, 27 C
     - 0
     - 0.00
   * - fs_hot_low
     - fs / typ, 1.08 V, 125 C
     - 0
     - 0.00
   * - sf
     - sf / typ, 1.2 V, 27 C
     - 14
     - 0.00
   * - sf_hot_low
     - sf / typ, 1.08 V, 125 C
     - 14
     - 0.00

At sf every match is missed (MATCH 0.88 V at 1.2 V and 0.07 V at 1.08 V as LAT falls), because
the slow nMOS and fast pMOS raise the trip by about 30 mV. This is case 2 of the second review
(doc/design_review.rst) and stays open in signoff/pending.
