=======================================
isearchsizer: design review of the plan
=======================================

1 Faults of the first review
============================

The first review of the plan found the faults below. Each row gives the failing case, its
severity, the fix that the plan now carries, and the test or run that covers it here, or the
part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SUM released while the detector was off, so MID and the inner pMOS node kept the last
       result and phi_F of one search depended on the one before
     - high
     - EVAL stays high through reset and rises at least 1 ns before RST falls; phi_F is
       sampled as LAT falls
     - word bench (benches/word.sp): every D_H = 1 after a match, every match after an
       all-mismatch, history_spread_mv held to 2 mV by the row word_history at tt, ss and ff;
       the crossings of signoff/crossings.toml outside CI
   * - R2
     - MIM corners scale C_i and C_R but not the gate and wiring, so the divider ratio moves
       with the cap corner
     - high
     - the sizer solves the charge balance at tt/typ, ss/wcs, ff/bcs and the crossings ss/bcs,
       ff/wcs over 1.08 to 1.32 V and -40 to 125 C, with the MIM corner on the area term only;
       the least-area word8 carries a non-MIM share of 19 % (study/equation_one.py) rather than
       the plan's 10 %, because the shift is solved, not budgeted
     - tests/test_sizer_spice.py: phi_F of the sized word at cap typ, bcs and wcs against
       ngspice within 2 mV (0.35 mV seen); word_function at ss/wcs and ff/bcs on the extracted
       word; crossings ss_bcs and ff_wcs in doc/word8.rst
   * - R3
     - first-cut pMOS not centred: the 1 / 4.5 / 0.5 um inverter tripped 25 mV low
     - medium
     - MP_in centred by a DC sweep of the clocked inverter before the first drawing (make
       first-cut); the sizer now takes Wp/Wn from the trip table, where the centring ratio is
       1.63 at L 0.13 um and 3.23 at 0.18 um, and C_R places phi_F about the trip
     - data/trip.csv (make characterise): DC sweep at tt, ss, ff, sf, fs, three temperatures and
       three supplies for 390 sizes; the first-cut sweep's 0.6004 V at 4 / 8 / 0.13 um was taken
       with single fingers, and the table's fingered device trips at 0.6102 V
   * - R4
     - a static latch held MATCH from a previous match into a D_H = 1 search, and two matches
       in a row left no rising edge to time
     - high
     - MATCH cleared while RST is high and raised only on a match
     - word bench: match then D_H = 1 and match then match give no wrong output at tt, ss, ff;
       search time and the pmos_quarter fault come with the array bench and the faults
   * - R5
     - with C_gate ignored the x* ramp never crossed, so a planted fault voided the agreement
       run instead of failing it
     - medium
     - ramp overdriven from -2 VDD to 3 VDD, signed margins, a log without a crossing is a
       failed run
     - the sizer's charge balance fails on a phi_F outside its tables rather than clipping
       (tests/test_detector.py); the agreement benches and the sizer_no_cgate fault are not built
       yet (signoff/pending)
   * - R6
     - C_R doubled in the netlister alone never reached the simulated (extracted) netlist
     - medium
     - one patch doubles C_R where netlister and layout both read it (cells.py); a second
       doubles it in the netlister only and fails LVS
     - fault entries come with the detector study
   * - R7
     - the CI count left out the stretch rows and the Liberty build
     - medium
     - vmin on the word in one run, per-run budgets, Liberty outside fault builds
     - .ci/run logs its wall time; the full count comes with the array
   * - R8
     - the EVAL-to-MID line did not hold at its own overdrive at ss, 1.08 V
     - medium
     - line set from a curve of delay against overdrive and MID load, raised to 2.0 ns
     - array bench at ss, 1.08 V, -40 C and 125 C

2 Cases of the second review
============================

The second review of the plan raised the cases below. Each was run on the shortest bench that
shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 50

   * - Case
     - Failing case
     - State
     - Result and rule
   * - 1
     - line drivers and phase timing fixed whatever the ROM loads them with, so a large ROM
       misses matches at LAT
     - not built yet
     - Drivers and ctrl are not built. Rule for the tiler: size the bitline and XL drivers and
       the phase buffers from the ROM's word and don't-care counts, and refuse a ROM whose
       ss settling exceeds what carom_ctrl allows (pending compiler:tiler:drive)
   * - 2
     - mos_sf and mos_fs move the inverter trip with no counterpart in SUM
     - still open
     - Confirmed on the hand-estimate word: 14 wrong outputs at sf, every match missed. The
       sizer now characterises sf and fs and reports the sized word's margins there, and
       signoff/crossings.toml holds sf and fs at 1.08, 1.2 and 1.32 V and -40, 27 and 125 C. The
       sized word8 passes all twelve skewed crossings, but with 2.7 mV at sf, 1.08 V, 125 C and
       3.2 mV at fs, 1.08 V, 27 C against a trip sigma of 4.6 mV (doc/word8.rst). A fixed trip
       cannot hold margin/sigma there; the autozeroed detector is the fix (pending
       study:crossings:skew)
   * - 3
     - KEY and MASK are not stored, so the circuit answers the key after the CLK edge while
       the Verilog registers the one before
     - not built yet
     - carom_bldrv and the Verilog view are not built. Rule: carom_bldrv latches KEY and MASK
       while CLK is low and closes before PHI rises; the array bench changes KEY just after
       CLK rises (pending detector:cells:bldrv)
   * - 4
     - a match lost after LAT closes still counted as a correct output
     - already handled
     - carom_latch keeps a clocked feedback inverter that holds MATCH while LAT is low. The
       word bench checks MATCH from LAT falling until RST rises for every search and runs one
       match with CLK high 40 ns longer; hold_errors is its own row (word_hold), 0 at tt, ss
       and ff on the extracted word (signoff run signoff/carom.toml)
   * - 5
     - the agreement figure divides by a signed simulated margin, so a failing word passes
     - not built yet
     - The agreement benches are not built. Rule for their post script: divide by the
       absolute simulated margin, fail the run when it is zero, and test it with a negative
       simulated margin and a positive prediction (pending carom:spec:agreement_m8)
