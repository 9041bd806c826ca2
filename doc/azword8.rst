=========================================
carom_azword8: the autozeroed 8-bit word
=========================================


0 Redrawn on its own extraction
===============================

sizing/az8.toml is now settled by the sizer's loop on the extraction of the autozeroed candidate
word, drawn with the TopMetal1 VSS rails of the array (doc/sizer.rst, section 2.1): C_1 of 1.495 um
(3.59 fF), C_Z of 1.145 um (2.15 fF), the 1 / 1.75 / 0.13 um inverter and the 2 / 2 um gate, in 4
passes. Its wiring now holds RSTB, REF and the other bitlines with their own swings, where the
earlier sizing took the fixed-trip word's wiring with RSTB coupling as RST. The sizer's worst margin
is 18.65 mV at ss/bcs, 1.08 V, -40 C (D_H = 1 side), C_tot 87.21 fF, sigma 0.515 mV, margin/sigma
36.22, wake 4.27 ns and history 0.800 mV predicted (sizing/az8_report.txt). The figures of the
sections below are those of the earlier drawing, from the runs that each names. ``signoff run
signoff/carom.toml`` on the word as now drawn gave: DRC, LVS and pex clean; area 613.07 um2;
az_word_function, az_word_hold, az_word_history, az_ref_early and az_ref_late 0 at tt, ss, ff, sf
and fs; az_wake 0 wrong outputs; az_mc_errors 0 in 40 samples with sigma/mean of 0.0149 and 0.0224;
az_energy 0.2953 pJ and az_standby 0.293 nA at tt.

1 Design
========

carom_azword8 holds the test word ``10x1001x`` of tests/cases/word8.rom, as carom_word8 does, but
its detector carom_azdet8 takes the inverter's own trip as the threshold. In reset a transmission
gate joins SUM to MID, so SUM settles at the trip V_T of the clocked inverter at this corner,
supply, temperature and mismatch. Every line is high in reset and the plate of a mismatching bit
falls in evaluation. C_Z from SUM to REF is lifted by REF once the lines have fallen and puts the
threshold half a unit above D_H = 1. The don't-care plates sit on VDD. With EN low (ENB high) a
hold device keeps MID, and SUM through the closed gate, at VSS. The sizes come from
sizing/az8.toml, written by ``isearchsizer size --bits 8 --vdd 1.08 --target 4 --detector
autozero`` (doc/sizer.rst, section 7), and are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
   * - unit cap_cmim C_1 (carom_azbit0, 1, x)
     - 1.48 x 1.48 um (3.52 fF)
   * - C_Z, SUM to REF
     - 1.145 x 1.145 um (2.15 fF, the kit's least), C_1 / 2 less Q_inj / VDD
   * - MTN / MTP (gate, on RST / RSTB)
     - 2 / 2 um, L 0.13 um
   * - MNI / MPI (input pair)
     - 1 / 1.75 um, L 0.13 um
   * - MNC / MPC (clock pair)
     - 4 / 7 um, L 0.13 um
   * - MNH (hold, on ENB)
     - 0.3 / 0.13 um
   * - carom_azlatch
     - the latch of carom_latch

The ports are BL0 to BL7, BLB0 to BLB7, RST, RSTB, EVAL, EVALB, REF, ENB, LAT, LATB, MATCH, VDD and
VSS. The benches drive the cycle in the following table, in ns from the CLK rise of a 10 ns search,
until carom_ctrl exists.

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises
     - Falls
     - Note
   * - RST (RSTB its complement)
     - 5.1
     - 0.2
     - the autozero runs through the whole reset phase
   * - bitlines
     - 4.8
     - 0.4 (mismatching plates only)
     - BL = !PHI | MASK | !KEY, BLB = !PHI | MASK | KEY
   * - REF
     - 0.8
     - 4.8
     - after the lines have fallen
   * - LAT
     - 1.2
     - 4.4
     - after REF has settled
   * - EVAL
     - 5.1
     - 4.6
     - high from RST rising until LAT has fallen
   * - ENB
     - standby
     - a wake time before the first CLK edge
     - EVAL is low while ENB is high

2 Sign-off
==========

``signoff run signoff/carom.toml`` passes DRC, LVS and extraction on all six autozeroed cells. The
areas are 11.95 um2 for each bit cell, 121.6 um2 for carom_azdet8, 106.0 um2 for carom_azlatch and
453.5 um2 for carom_azword8. rules/guard_ring.py finds the ring closed round the 13 gates of
carom_azdet8, on VSS. The project rows of the same run are listed in the following table. The rows
without a corner list run at tt, ss, ff, sf and fs (1.2 V, 27 C).

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Result
   * - az_word_function, az_word_hold
     - benches/azword.sp (the word bench's 31 searches)
     - 0 and 0 at all five corners
   * - az_word_history
     - the same
     - 0.00 mV at all five corners
   * - az_wake
     - benches/azwake.sp: EN rises 4.3 ns (the sizer's 4.27 ns, rounded up) before the first CLK
       edge, and the first search is a D_H = 1 word
     - 0 wrong outputs at ss, 1.08 V, -40 C
   * - az_ref_early, az_ref_late
     - REF rising 0.2 ns before the lines fall, and 0.4 ns after LAT opens
     - 0 wrong outputs at all five corners
   * - az_energy
     - benches/azenergy.sp: VDD times the charge that every source, the supply included, delivers
       while sourcing over one all-mismatch search
     - 0.293 pJ at tt, 1.2 V (limit 1 pJ)
   * - az_standby
     - benches/azstandby.sp: EN low, CLK parked low
     - 0.29 nA at tt, 27 C (limit 20 nA)
   * - az_mc_errors, az_mc_margin_hi, az_mc_margin_lo
     - benches/azmc.sp (the mc bench's searches and x* ramp on BLB1), 40 samples
     - no error, sigma/mean 0.016 and 0.021 at ss, 1.08 V

3 Both words side by side
=========================

The two 8-bit words are compared in the following table. The margins at the five MOS corners
(1.2 V, 27 C) come from ``signoff sim signoff/carom.toml mc azmc --corner tt,ss,ff,sf,fs --samples
0``. The margin/sigma figures come from the mc and azmc rows of ``signoff run signoff/carom.toml``
(40 samples at ss/wcs, 27 C), and the energy, standby current and wake from the rows word_energy,
word_standby, az_energy, az_standby and az_wake of the same run. The fixed-trip word's benches
(benches/wordenergy.sp and benches/wordstandby.sp) are those of the autozeroed word in its own
cycle, parked in reset with CLK low (RST and EVAL high, lines low). Area per bit is the word's
bounding box over eight.

.. list-table::
   :header-rows: 1

   * - Figure
     - carom_word8 (fixed trip)
     - carom_azword8 (autozeroed)
   * - margin hi / lo at tt
     - 30.6 / 28.1 mV
     - 30.6 / 26.8 mV
   * - at ss
     - 36.4 / 24.2 mV
     - 31.7 / 27.0 mV
   * - at ff
     - 23.1 / 34.2 mV
     - 29.5 / 25.8 mV
   * - at sf
     - 9.4 / 53.9 mV
     - 29.4 / 27.6 mV
   * - at fs
     - 57.6 / 7.3 mV
     - 31.8 / 25.8 mV
   * - margin/sigma at ss, 1.08 V (hi / lo)
     - 7.44 / 6.02
     - 62.9 / 47.9
   * - margin/sigma at ss, 1.0 V (hi / lo)
     - 6.92 / 5.45
     - 62.8 / 31.1
   * - energy of an all-mismatch search, tt, 1.2 V
     - 0.140 pJ
     - 0.293 pJ
   * - standby current, tt, 27 C
     - 0.29 nA (CLK parked low)
     - 0.29 nA (EN low)
   * - wake time
     - none
     - 4.3 ns (ss, 1.08 V, -40 C)
   * - area per bit
     - 69.5 um2
     - 56.7 um2

The autozeroed word pays for its tracking with the crowbar current of the self-biased inverter
through reset, 0.12 pJ of its 0.29 pJ by the sizer's estimate. The rest is the phase and bit lines,
which the fixed-trip word pays as well. Its margin/sigma is set by cap_cmim mismatch, not by the
inverter. The match side keeps 1.9 to 6.0 mV more than the D_H = 1 side on the extracted word.
C_Z was compensated with the wiring of the extracted fixed-trip word, which is a likely cause that
was not checked.

The energy figures count every source alike, as VDD times the charge that it delivers while
sourcing over the cycle of the second all-mismatch search. In the run above the supply sourced
128.5 fC of the autozeroed word's 244.3 fC, and the phase lines (RST, RSTB, EVAL, EVALB, LAT, LATB)
78.3 fC. The fixed-trip word's supply sourced only 12.3 fC of its 116.3 fC, since no crowbar
current flows there in an all-mismatch search. tests/test_energy_point.py (after signoff) holds
the autozeroed word's phase-line charge against a hand calculation from the extracted wiring on
those lines, each coupling taken with the swing between its two nets, and the whole oxide
capacitance of the gates that they drive, which bounds the gate charge from above. The hand figure
is 104.2 fC, and the test holds the ratio between 0.6 and 1.0. For the sizing before this one the
net V times I of the same sources gave 0.1375 pJ against 0.2920 pJ by this count, because a line
source takes back on its falling edge what it gave on its rising one.

4 Equation (5) at one point
===========================

tests/test_az_point.py (``make pytest-extracted``) reads every capacitance on SUM of the extracted
netlist of the last signoff run, takes V_T, the gate charge, Q_inj and the open gate from the
autozero tables at tt, 1.2 V, 27 C, and solves equation (5) for searches 1 (match) and 2 (D_H = 1
at bit 1). It compares the result with phi_F less v(SUM) 50 ps before RST falls in search 1
(sum_zero_1), both from the azword run of the same signoff run at tt. Equation (5) gives +31.77 and
-25.78 mV, and ngspice +31.91 and -25.46 mV. The test holds each within 5 % and checks the signs.

5 Corner crossings
==================

``signoff sim signoff/crossings.toml azword mc azmc --corner NAME --samples 0`` was run once for the
fourteen crossings outside CI, on the sizing of section 1. The word bench gave 0 wrong outputs and
0 hold errors at every one. The history spread was 0.00 mV at thirteen of them and 0.28 mV at ss /
wcs, 1.08 V, -40 C, against the row's 2 mV. tests/test_az_point.py reruns that crossing on the
extracted word after every signoff run and holds it to 2 mV.

5.1 History at ss / wcs, 1.08 V, -40 C
---------------------------------------

The slowest reset took three attempts, which are listed in the following table. Each figure is the
extracted word's history spread at that crossing from ``signoff sim signoff/crossings.toml azword
--corner ss_cold_low``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizing
     - History spread
   * - 1
     - the sizer's first gate, 0.15 / 0.3 um, chosen without a history limit
     - 3.3 mV
   * - 2
     - the history table (data/az_history.csv) and a 1 mV limit in the sizer, with 1 fF of wiring
       on MID: gate 0.6 / 1.2 um, 0.19 mV predicted
     - 2.34 mV (0.18 mV on the schematic)
   * - 3
     - the history table drawn with MID's wiring from the extracted word (5.55 fF besides the
       1.10 fF to SUM) and gates up to 2 / 2 um, the widest one finger that the layout draws:
       gate 2 / 2 um, unit 1.48 um, 0.47 mV predicted
     - 0.28 mV

The second attempt missed because of MID's load. When RST rises, MID still holds the last
decision (VSS after a match, VDD after a mismatch) and shares that charge with SUM through the
gate, so SUM starts each autozero up to C_MID VDD / C_SUM away from V_T, and the loop must settle
it within 5 ns. With 6.7 fF of extracted wiring on MID the residue of that step was 2.3 mV at the
slowest point. Runs on the extracted netlist at ss, 1.08 V, -40 C, which were not kept, located the
cause: with MID's wiring taken out the same word gave 0.39 mV, with half of it 0.73 mV, and with
the gate widened to 2 / 2 um 0.76 mV. Holding EVAL high until RST rises, so that MID leaves the
rail before the gate closes, gave 2.31 mV and was not taken further. The history deck with 5.55 fF
on MID gives 2.20 mV for the 0.6 / 1.2 um gate at 45 fF, in line with the extracted word, so the
third attempt's table predicts the extraction where the second did not.

With MID's load the table's spread is no longer monotonic in the gate's width (2.44, 0.69, 2.20,
1.34 and 0.47 mV at 45 fF for the five gates), because the residue rings through zero at some
loads. The sizer reads the larger of two neighbouring table loads, which a gate that rings
between them can still pass. The 2 / 2 um gate rises smoothly over the loads around the word's
(0.11, 0.47 and 0.80 mV at 40, 45 and 50 fF). The weakness is listed in signoff/pending
(azdetector:sizer:history_monotonic) with a strict expected failure in tests/test_hand.py.

The wider gate injects -0.28 fC where the 0.6 / 1.2 um gate injected +0.14 fC, and C_Z
compensates it. The MIM corner scales C_Z with every C_i but not the injection, so the threshold
now moves by up to 1.67 mV between bcs and wcs (fs, 1.32 V, 125 C), against the 0.5 mV that
tests/test_sizer_az.py held it to. The sizer's margins include the shift at every point (worst
24.26 mV at ss/bcs, 1.08 V, -40 C). This is listed as azdetector:sizer:mim_threshold.

5.2 Margins from the x* ramp
----------------------------

The margins from the x* ramp at the crossings are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - carom_word8 hi / lo
     - carom_azword8 hi / lo
   * - ss, 1.08 V, -40 C, wcs
     - 29.7 / 22.7 mV
     - 27.7 / 24.1 mV
   * - ss, 1.2 V, 27 C, bcs
     - 22.3 / 33.4 mV
     - 27.3 / 24.2 mV
   * - ff, 1.2 V, 27 C, wcs
     - 38.1 / 24.1 mV
     - 34.1 / 28.6 mV
   * - ff, 1.08 V, 125 C, bcs
     - 12.8 / 41.6 mV
     - 45.6 / 7.6 mV
   * - sf, 1.08 V, -40 C
     - 4.8 / 53.0 mV
     - 24.2 / 23.8 mV
   * - sf, 1.08 V, 27 C
     - 6.6 / 51.0 mV
     - 25.8 / 24.8 mV
   * - sf, 1.08 V, 125 C
     - 2.5 / 57.7 mV
     - 39.5 / 15.2 mV
   * - sf, 1.32 V, -40 C
     - 9.5 / 59.7 mV
     - 31.4 / 29.6 mV
   * - sf, 1.32 V, 125 C
     - 6.9 / 65.7 mV
     - 44.6 / 23.5 mV
   * - fs, 1.08 V, -40 C
     - 48.7 / 8.1 mV
     - 26.9 / 21.8 mV
   * - fs, 1.08 V, 27 C
     - 54.6 / 4.5 mV
     - 28.5 / 22.8 mV
   * - fs, 1.08 V, 125 C
     - 52.3 / 7.5 mV
     - 33.2 / 21.9 mV
   * - fs, 1.32 V, -40 C
     - 53.6 / 14.3 mV
     - 33.4 / 28.0 mV
   * - fs, 1.32 V, 125 C
     - 57.7 / 14.1 mV
     - 40.1 / 28.5 mV

At 125 C the autozeroed word's ramp leans towards its match side (45.6 / 7.6 mV at ff, 1.08 V,
where the sizing before this one gave 50.4 / 14.6 mV). The ramp lasts 800 ns, against 4 ns of
evaluation in a search, and the leakage of SUM over that time was not separated from the
threshold. The word bench at the same crossing reads phi_F - V_T at LAT falling as +29.0 mV after
the match and -24.2 mV after D_H = 1 at bit 1 (sum_lat less sum_zero of search 1), and gives 0
wrong outputs, so the search keeps its margin there. The ramp's figures at the hot crossings are
not taken as the search's margins.

6 Planted faults
================

The specification's faults run on the fixed-trip word (doc/word8.rst, section 8). pmos_quarter
cannot fail the autozeroed word. A narrow MPI lowers the inverter's trip, and the autozero takes
that lower trip as its threshold, so the word still discriminates. The patch reaches carom_azdet8
too, because both detectors share the inverter description, and the faults check judges only
carom_word8's row.
