=====================================
carom_word8: first signed-off cells
=====================================

0 Redrawn on its own extraction
===============================

carom_word8 is now drawn from the sizing that the sizer's settling loop settled on the extraction of
its own candidate word (doc/sizer.rst, section 2.1): a unit cap_cmim of 1.94 x 1.94 um (5.96 fF),
C_R of 9.15 x 1.94 um (27.51 fF), the same 1 / 2.5 / 0.18 um inverter, and TopMetal1 VSS rails
centred on the word's lower and upper edges, tied to VSS in a 1.64 um column at its left end. The
sizes and figures of sections 1 to 5 below are those of the earlier drawing (1.87 um unit, no
rails), from the runs that each section names. ``signoff run signoff/carom.toml`` on the word as now
drawn gave the following: DRC, LVS and pex clean on every cell; area 753.55 um2; 61.19 fF of wiring;
word_function, word_hold and word_history 0 at tt, ss, ff, sf and fs; mc_errors 0 in 40 samples at
ss, 1.08 V, with sigma/mean of 0.124 (match side) and 0.166 (D_H = 1 side), margin/sigma 8.1 and
6.0; mc_1v0 sigma/mean 0.133 and 0.181 with no discrimination error; word_energy 0.1435 pJ and
word_standby 0.290 nA at tt; agree8 margin errors of 10.4, 11.9 and 7.6 % at tt, ss and ff
(doc/sizer.rst, section 5.1).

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

The skewed corners sf and fs at 1.2 V, 27 C have since moved into signoff/carom.toml, so the word
rows are judged there in CI as well (0 wrong outputs, 0 hold errors and 0.00 mV at sf and fs in
``signoff run signoff/carom.toml`` of the clean-clone CI at commit 316cd63). ``signoff sim signoff/crossings.toml word --corner NAME`` was run once for each corner below,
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
(doc/design_review.rst).

6 Monte Carlo
=============

benches/mc.sp (``make benches``) runs on the extracted word. It holds an all-mismatch lead-in,
then all-match and D_H = 1 at each of the six stored bits, each D_H = 1 after a match, and one
ramp cycle. In the ramp cycle the key mismatches bit 1 alone. After PHI rises, BLB1 is taken to
-2 VDD and ramped to 3 VDD over 800 ns with EVAL high, and x* is v(BLB1)/VDD where MID falls
through VDD/2. benches/mc_post.py takes the step from phi_F of searches 1 and 2 (all-match, then
D_H = 1 at bit 1) and prints the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - discrimination_errors
     - wrong outputs of the 13 searches, plus each side of the ramp whose margin is not positive
   * - margin_hi_mv
     - (1 - x*) step, the match side
   * - margin_lo_mv
     - x* step, the D_H = 1 side
   * - x_star, step_mv, trip_offset_mv
     - x*, phi_F(0) - phi_F(1), and v(SUM) at the crossing less VDD/2

A log without a crossing inside the ramp, with MID below VDD/2 as the ramp starts, with a step
that is not positive, a failed measure or an unparsed line fails the run.

One ramp serves the word because the six D_H = 1 levels agree within 0.1 mV. The ramp time was
chosen from two one-off runs at tt, 1.08 V, which were not kept. In those runs the crossing read
SUM 0.73 mV above the DC trip with a 200 ns ramp and 0.18 mV above it with 800 ns.

tests/test_mc_point.py (``make pytest-extracted``, after signoff) runs the deck once at tt,
1.2 V on the extracted netlist of the last signoff run and a DC sweep of SUM on the same
netlist. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - From x*
     - From the DC trip
   * - margin_hi
     - 30.56 mV
     - 31.29 mV (phi_F(0) 0.6212 V less trip 0.5899 V)
   * - margin_lo
     - 28.13 mV
     - 27.40 mV (trip less phi_F(1) 0.5625 V)

The test holds each side within 1.2 mV. Both sides differ by 3.9 mV, so a swapped side would
fail. The x* figure reads 0.73 mV more on the D_H = 1 side than the DC trip gives. Ramp lag
accounts for 0.14 mV of this. The rest arises because SUM follows the ramped line less than
linearly between the two levels, since the inverter's gate charge changes along the ramp. The
rows are judged on x*, as the specification defines it.

The mc rows of ``signoff run signoff/carom.toml`` (ss / wcs, 27 C, 40 samples with the
kit's mismatch models and the fixed seeds of signoff) gave the results in the following table.
The 1.0 V rows are stretch rows.

.. list-table::
   :header-rows: 1

   * - VDD
     - Side
     - Mean
     - Sigma
     - Sigma/mean (limit 0.25)
     - Margin/sigma
     - Worst sample
     - Discrimination errors
   * - 1.08 V
     - match (margin_hi)
     - 32.69 mV
     - 4.39 mV
     - 0.134
     - 7.44
     - 22.84 mV
     - 0 in 40 samples
   * - 1.08 V
     - D_H = 1 (margin_lo)
     - 21.70 mV
     - 3.60 mV
     - 0.166
     - 6.02
     - 13.35 mV
     - 0 in 40 samples
   * - 1.0 V
     - match (margin_hi)
     - 30.63 mV
     - 4.43 mV
     - 0.145
     - 6.92
     - 21.17 mV
     - 0 in 40 samples
   * - 1.0 V
     - D_H = 1 (margin_lo)
     - 19.64 mV
     - 3.60 mV
     - 0.183
     - 5.45
     - 11.28 mV
     - 0 in 40 samples

The sizer predicted 18.63 mV on the D_H = 1 side at ss / wcs, 1.08 V, 27 C, with a trip sigma
of 4.63 mV. The mean of the samples is 3.1 mV higher and their sigma 1.0 mV lower.

``make mc500`` runs the same rows with 500 samples outside CI (``signoff sim signoff/carom.toml mc
--samples 500``, 52 minutes on 4 cores) and writes one line a sample to data/mc500_word8.csv. Its
results are listed in the following table. No sample of either supply gave a discrimination
error.

.. list-table::
   :header-rows: 1

   * - VDD
     - Side
     - Mean
     - Sigma
     - Margin/sigma
     - Worst sample
   * - 1.08 V
     - match (margin_hi)
     - 33.18 mV
     - 4.25 mV
     - 7.81
     - 22.79 mV (sample 137)
   * - 1.08 V
     - D_H = 1 (margin_lo)
     - 21.31 mV
     - 3.47 mV
     - 6.15
     - 10.76 mV (sample 125)
   * - 1.0 V
     - match (margin_hi)
     - 31.12 mV
     - 4.29 mV
     - 7.26
     - 20.96 mV (sample 187)
   * - 1.0 V
     - D_H = 1 (margin_lo)
     - 19.25 mV
     - 3.43 mV
     - 5.61
     - 8.80 mV (sample 125)

7 Guard ring
============

rules/guard_ring.py (``make rules``, run by ``make test`` before signoff) checks every cell
named carom_det{m} or carom_azdet{m} in build/gds. It checks the standalone detector and the copy
inside each word. The following conditions must hold:

* Activ and pSD merge into a closed loop whose hole holds every gate (GatPoly over Activ).
* Metal1 closes round the same gates.
* Cont lies on the ring on each of its four sides.
* The ring's net, traced through Cont and the metals, carries the VSS label and no other.

A missing ring, a gap in Activ, pSD or Metal1, a ring on another net, a gate outside the ring, a
missing or unreadable GDS and a folder without a detector each fail with their own message
(tests/test_guard_ring.py). On the current build both carom_det8 copies pass, with 16 gates
inside the ring.

8 Planted faults
================

Each fault is a patch under tests/faults/ that the faults check of ``signoff run
signoff/carom.toml`` applies to a copy of the project before ``make views``. The results of
that run are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result
   * - cr_doubled
     - C_R twice as wide in cells.py, in both views
     - spec:word_function
     - caught, 14 wrong outputs (no match at D_H = 0) at tt, ss and ff
   * - cr_doubled_netlist
     - C_R twice as wide in the netlister only
     - lvs:carom_det8
     - caught, XCR area 34.445 in the schematic against 17.223 in the layout
   * - pmos_quarter
     - MPI at a quarter of its width (0.625 um, one finger), in both views
     - spec:word_function
     - caught, 9 wrong outputs (false match at D_H = 1) at tt, ss and ff
   * - cmim_open_lvs
     - the most significant bit cell's SUM strip and top plate left floating by the word
       generator
     - lvs:carom_word8
     - caught, a floating top-plate net in the layout
   * - cmim_open_pattern
     - the same patch
     - spec:word_function
     - caught, 2 to 14 wrong outputs (false matches with bit 7 mismatching at tt and ss, no
       match at ff)
   * - sum_short
     - SUM joined to the plate tab of the most significant bit cell (BLB7) by the word
       generator
     - spec:word_function
     - caught, 7 wrong outputs at tt, ss and ff
   * - no_guard_ring
     - the detector drawn without its guard ring
     - make rules prints "no p+ guard ring"
     - caught

cmim_open_pattern fails the word's row until the array's pattern row exists.
