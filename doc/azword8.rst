=========================================
carom_azword8: the autozeroed 8-bit word
=========================================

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
     - 1.645 x 1.645 um (4.32 fF)
   * - C_Z, SUM to REF
     - 1.145 x 1.145 um (2.15 fF), C_1 / 2 less Q_inj / VDD
   * - MTN / MTP (gate, on RST / RSTB)
     - 0.6 / 1.2 um, L 0.13 um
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
areas are 13.1 um2 for each bit cell, 121.6 um2 for carom_azdet8, 106.0 um2 for carom_azlatch and
465.7 um2 for carom_azword8. rules/guard_ring.py finds the ring closed round the 13 gates of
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
     - benches/azwake.sp: EN rises 4.7 ns (the sizer's 4.62 ns, rounded up) before the first CLK
       edge, and the first search is a D_H = 1 word
     - 0 wrong outputs at ss, 1.08 V, -40 C
   * - az_ref_early, az_ref_late
     - REF rising 0.2 ns before the lines fall, and 0.4 ns after LAT opens
     - 0 wrong outputs at all five corners
   * - az_energy
     - benches/azenergy.sp: every source over one all-mismatch search, crowbar included
     - 0.137 pJ at tt, 1.2 V (limit 1 pJ)
   * - az_standby
     - benches/azstandby.sp: EN low, CLK parked low
     - 0.29 nA at tt, 27 C (limit 20 nA)
   * - az_mc_errors, az_mc_margin_hi, az_mc_margin_lo
     - benches/azmc.sp (the mc bench's searches and x* ramp on BLB1), 40 samples
     - no error, sigma/mean 0.019 and 0.020 at ss, 1.08 V

3 Both words side by side
=========================

The two 8-bit words are compared in the following table. The margins at the five MOS corners
(1.2 V, 27 C) come from ``signoff sim signoff/carom.toml mc azmc --corner tt,ss,ff,sf,fs --samples
0``. The margin/sigma figures come from the mc and azmc rows of ``signoff run signoff/carom.toml``
(40 samples at ss/wcs, 27 C), and the autozeroed word's energy, standby current and wake from its
rows. The fixed-trip word's energy and standby current were taken once, at tt, 1.2 V, with decks
of the same kind on its extracted netlist (all-mismatch search; RST and EVAL high, lines low), which
were not kept. Area per bit is the word's bounding box over eight.

.. list-table::
   :header-rows: 1

   * - Figure
     - carom_word8 (fixed trip)
     - carom_azword8 (autozeroed)
   * - margin hi / lo at tt
     - 30.6 / 28.1 mV
     - 37.5 / 33.6 mV
   * - at ss
     - 36.4 / 24.2 mV
     - 38.2 / 34.7 mV
   * - at ff
     - 23.1 / 34.2 mV
     - 37.1 / 31.6 mV
   * - at sf
     - 9.4 / 53.9 mV
     - 35.9 / 34.9 mV
   * - at fs
     - 57.6 / 7.3 mV
     - 39.3 / 32.0 mV
   * - margin/sigma at ss, 1.08 V (hi / lo)
     - 7.44 / 6.02
     - 52.5 / 49.2
   * - margin/sigma at ss, 1.0 V (hi / lo)
     - 6.92 / 5.45
     - 56.5 / 30.7
   * - energy of an all-mismatch search, tt, 1.2 V
     - 0.004 pJ
     - 0.137 pJ
   * - standby current, tt, 27 C
     - 0.29 nA (CLK parked low)
     - 0.29 nA (EN low)
   * - wake time
     - none
     - 4.7 ns (ss, 1.08 V, -40 C)
   * - area per bit
     - 69.5 um2
     - 58.2 um2

The autozeroed word pays for its tracking with the crowbar current of the self-biased inverter
through reset, which is nearly all of its energy. Its margin/sigma is set by cap_cmim mismatch,
not by the inverter. The match side keeps 1 to 7 mV more than the D_H = 1 side on the extracted
word. C_Z was compensated with the wiring of the extracted fixed-trip word, which is a likely cause
that was not checked.

4 Equation (5) at one point
===========================

tests/test_az_point.py (``make pytest-extracted``) reads every capacitance on SUM of the extracted
netlist of the last signoff run, takes V_T, the gate charge, Q_inj and the open gate from the
autozero tables at tt, 1.2 V, 27 C, and solves equation (5) for searches 1 (match) and 2 (D_H = 1
at bit 1). It compares the result with phi_F less v(SUM) just before RST falls, in a run of the
word bench on the same netlist. Equation (5) gives +38.80 and -32.47 mV, and ngspice +38.90 and
-32.24 mV. The test holds each within 5 % and checks the signs.

5 Corner crossings
==================

``signoff sim signoff/crossings.toml azword --corner NAME`` was run once for the fourteen
crossings outside CI. Every one gave 0 wrong outputs and 0 hold errors. The history spread was
0.00 mV at thirteen of them and 2.34 mV at ss / wcs, 1.08 V, -40 C, against the row's 2 mV. That
point stays open in signoff/pending (azdetector:crossings:ss_cold_low) and as a strict expected
failure in tests/test_az_point.py. The same word simulated from its schematic gives 0.18 mV there.
A one-off run that added the extracted MID couplings to LAT, LATB, EVAL and RST to the schematic
raised it to 0.9 mV. The load on MID slows the reset loop, and the sizer's history table draws MID
with 1 fF of wiring, less than the extracted word carries.

The margins from the x* ramp (``signoff sim signoff/crossings.toml mc azmc --corner NAME
--samples 0``) at the skewed crossings are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - carom_word8 hi / lo
     - carom_azword8 hi / lo
   * - sf, 1.08 V, -40 C
     - 4.8 / 53.0 mV
     - 30.0 / 30.3 mV
   * - sf, 1.08 V, 27 C
     - 6.6 / 51.0 mV
     - 31.5 / 31.4 mV
   * - sf, 1.08 V, 125 C
     - 2.5 / 57.7 mV
     - 42.9 / 23.9 mV
   * - sf, 1.32 V, -40 C
     - 9.5 / 59.7 mV
     - 38.8 / 37.7 mV
   * - sf, 1.32 V, 125 C
     - 6.9 / 65.7 mV
     - 50.4 / 32.7 mV
   * - fs, 1.08 V, -40 C
     - 48.7 / 8.1 mV
     - 33.3 / 27.6 mV
   * - fs, 1.08 V, 27 C
     - 54.6 / 4.6 mV
     - 34.9 / 28.5 mV
   * - fs, 1.08 V, 125 C
     - 52.3 / 7.5 mV
     - 39.1 / 28.1 mV
   * - fs, 1.32 V, -40 C
     - 53.5 / 14.3 mV
     - 42.0 / 35.0 mV
   * - fs, 1.32 V, 125 C
     - 57.6 / 14.1 mV
     - 48.0 / 35.6 mV

At ff, 1.08 V, 125 C the autozeroed word's ramp gives 50.4 / 14.6 mV. The ramp lasts 800 ns there,
against 4 ns of evaluation in a search, and the leakage of SUM over that time was not separated
from the threshold. That crossing's word bench gives 0 wrong outputs.

6 Planted faults
================

The specification's faults run on the fixed-trip word (doc/word8.rst, section 8). pmos_quarter
cannot fail the autozeroed word. A narrow MPI lowers the inverter's trip, and the autozero takes
that lower trip as its threshold, so the word still discriminates. The patch reaches carom_azdet8
too, because both detectors share the inverter description, and the faults check judges only
carom_word8's row.
