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
       the planted fault pmos_quarter (MPI at a quarter width) is caught by word_function with
       9 false matches at D_H = 1 (faults check of signoff run signoff/carom.toml); search time
       comes with the array bench
   * - R5
     - with C_gate ignored the x* ramp never crossed, so a planted fault voided the agreement
       run instead of failing it
     - medium
     - ramp overdriven from -2 VDD to 3 VDD, signed margins, a log without a crossing is a
       failed run
     - benches/mc.sp ramps the mismatching line of bit 1 from -2 VDD to 3 VDD and
       benches/mc_post.py prints signed margins; a ramp without a crossing, MID low at the
       ramp's start or a step that is not positive fails the run (tests/test_mc_bench.py). The
       sizer's charge balance fails on a phi_F outside its tables rather than clipping
       (tests/test_detector.py). benches/agree_post.py fails a ramp without a crossing, a zero
       simulated margin, a missing netlist and a garbled log (tests/test_agree_post.py). The
       planted sizer_no_cgate, applied to a copy of the project, gave agreement_m8 figures of
       116.7 % to 827.7 % at all five corners from crossings inside the ramp (doc/sizer.rst,
       section 5.1); signoff's fault check does not judge it while agreement_m8 fails without
       it at fs (signoff/pending carom:faults:sizer_no_cgate)
   * - R6
     - C_R doubled in the netlister alone never reached the simulated (extracted) netlist
     - medium
     - one patch doubles C_R where netlister and layout both read it (cells.py); a second
       doubles it in the netlister only and fails LVS
     - faults check of signoff run signoff/carom.toml: cr_doubled (tests/faults/cr_doubled.patch,
       cells.py) is caught by word_function with 14 wrong outputs, no match at D_H = 0 at tt, ss
       and ff; cr_doubled_netlist (netlist.py only) is caught by lvs:carom_det8 on the
       capacitor's area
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
     - handled
     - ``isearchsizer compile`` sizes each line's output stage from its own load (n_0 C_1, n_1 C_1
       or n_x C_1 at wcs, plus the line's wire) and each phase buffer from the array's gates, on
       data/drive.csv (ss, 1.08 V, the slower of -40 C and 125 C), and refuses a ROM whose line or
       phase cannot settle in its window with drive 16, naming the heaviest line, its load and its
       settling (tests/test_compiler.py; tests/cases/rom16x16_dontcare.rom, 75 don't-cares, is refused on XL,
       1558 fF, 1.169 ns). Rows drv_settle_ns and drv_settle_corners of ``signoff run
       signoff/carom.toml`` in the clean-clone CI of b8bee44: 0.79 ns at ss, 1.08 V, -40 C on rom8x8's
       heaviest lines (doc/drivers.rst). The compiler now chooses every drive again on the drawn
       array's extracted wire (section 7, T2), and carom_8x8 of rom8x8 gives no wrong output at any
       point of row pattern (``signoff run signoff/carom.toml`` of 1ca1b3d, doc/array8x8.rst)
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
     - handled
     - carom_bldrv holds KEY and MASK in latches open while KEN = !CLK & RST is high, so they
       close on CLK rising (hold 0.34 ns at ss, 1.08 V, from CLK at 50 % to KEN at 50 %, ctrl bench in
       the clean-clone CI of b8bee44) and open
       after RST has risen. The drivers bench changes KEY 200 ps after the latches close and gives
       0 latch_errors at every corner (row drv_latch_errors of ``signoff run
       signoff/carom.toml``). In the extracted array KEN reaches 10 % of VDD 0.87 ns after CLK at
       ss, 1.08 V, -40 C, so the hold is stated as 1.0 ns (section 7, H1), and every search of the
       array bench complements KEY and MASK 1.0 ns after CLK rises: 0 wrong outputs at every point
       of row pattern (``signoff run signoff/carom.toml`` of 1ca1b3d)
   * - 4
     - a match lost after LAT closes still counted as a correct output
     - already handled
     - carom_latch keeps a clocked feedback inverter that holds MATCH while LAT is low. The
       word bench checks MATCH from LAT falling until RST rises for every search and runs one
       match with CLK high 40 ns longer; hold_errors is its own row (word_hold), 0 at tt, ss
       and ff on the extracted word (signoff run signoff/carom.toml). The array bench's search 17
       holds four matches through CLK high 40 ns longer, judged from LAT falling until RST rises:
       0 wrong outputs at every point of row pattern (``signoff run signoff/carom.toml`` of 1ca1b3d)
   * - 5
     - the agreement figure divides by a signed simulated margin, so a failing word passes
     - handled
     - benches/agree_post.py divides by the absolute simulated margin and fails the run on a
       zero one. tests/test_agree_post.py feeds it a negative simulated match-side margin
       (-15 mV) against a positive prediction (15 mV), which gives 200 %, a zero simulated
       margin, which fails, an error just past 15 % on each side, and unequal sides in both
       orders

3 Detector study
================

The detector study adds the checks below to the sized word. Each row names the failing case it
guards against and the test or run that shows it caught. Figures come from ``signoff run
signoff/carom.toml`` unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 16 36 48

   * - Check
     - Failing case
     - Covered by
   * - mc rows
     - a word that meets its rows at the corners but not under mismatch at ss, 1.08 V
     - benches/mc.sp on the extracted word, 40 samples: no discrimination error, sigma/mean 0.134
       (match side) and 0.166 (D_H = 1 side) against 0.25; 0.145 and 0.183 at 1.0 V (stretch)
   * - x* against a DC trip
     - a margin off by a factor of 2 or taken on the wrong side
     - tests/test_mc_point.py, run by make test after signoff: both x* margins within 1.2 mV of
       phi_F at LAT against the DC trip of the same extracted word at tt, 1.2 V (0.73 mV seen)
   * - mc post script
     - a log without a crossing, a failed measure or a garbled line read as a figure
     - tests/test_mc_bench.py: margins just past zero on each side, two ramps in both orders,
       an unparsed value, a missing measure, a failed crossing, MID low at the ramp's start, a
       step that is not positive and bad ramp tables
   * - guard ring
     - a detector drawn without its ring, with a gap in it, or with the ring off VSS
     - rules/guard_ring.py in make test; tests/test_guard_ring.py; fault no_guard_ring caught
   * - cr_doubled, cr_doubled_netlist
     - C_R changed in both views, or in the netlist alone (R6)
     - word_function (14 wrong outputs) and lvs:carom_det8
   * - pmos_quarter
     - an inverter whose trip falls under phi_F(1)
     - word_function, 9 false matches at D_H = 1
   * - cmim_open_lvs, cmim_open_pattern
     - one bit capacitor left floating by the word generator
     - lvs:carom_word8 and word_function (2 to 14 wrong outputs)
   * - sum_short
     - SUM shorted to a bitline by the word generator
     - word_function, 7 wrong outputs
   * - sf and fs crossings
     - the fixed trip leaves the skewed MOS corners (case 2)
     - signoff/crossings.toml, run outside CI (doc/word8.rst, section 5): 0 wrong outputs at all
       twelve points, with 2.7 mV at sf, 1.08 V, 125 C; still open under study:crossings:skew

4 Faults of the autozeroed detector
===================================

The second round of the plan's review (A1 to A5) gave the autozeroed detector of section 2.4 its
present form. The rows below give the fix that carom_azword8 carries and the test or run that
covers it. Figures come from ``signoff run signoff/carom.toml`` unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Failing case
     - Fix as built
     - Covered by
   * - A1
     - the autozero did not settle in the search, so phi_F of a search depended on the one
       before it
     - the autozero runs through the whole reset phase with EVAL high from RST rising until LAT
       falls; the sizer keeps a gate whose history spread in data/az_history.csv, drawn with MID's
       extracted wiring, is within 1 mV (2 / 2 um, 0.47 mV predicted)
     - az_word_history 0.00 mV at tt, ss, ff, sf and fs; outside CI
       (signoff/crossings.toml) 0.00 mV at thirteen crossings and 0.28 mV at ss, 1.08 V, -40 C,
       which tests/test_az_point.py reruns after every signoff run (three attempts in
       doc/azword8.rst, section 5.1)
   * - A2
     - a reference line moving against the bitlines with LAT open raised MATCH of a D_H = 1 word
     - lines high in reset, mismatching plates fall, C_Z of C_1 / 2 on REF, REF at 0.8 ns after
       the lines fall at 0.4 ns, LAT at 1.2 ns
     - az_ref_early (REF 0.2 ns before the lines fall) and az_ref_late (REF 0.4 ns after LAT
       opens): 0 wrong outputs at five corners; the array bench at ss, 1.08 V is not built yet
   * - A3
     - SUM and MID floated in standby, so the first D_H = 1 search after it read as a match
     - hold device MNH on ENB holds MID, and SUM through the closed gate, at VSS; EN rises the
       sizer's wake time (4.27 ns) before the first CLK edge
     - az_wake: the first search after EN rises 4.3 ns before CLK is a D_H = 1 word, 0 wrong
       outputs at ss, 1.08 V, -40 C; az_standby 0.29 nA with EN low
   * - A4
     - the crowbar current of a large self-biased inverter broke the energy and standby budgets
     - inverter Wn / Wp 1 / 1.75 um, the sizer refuses inverters over 0.2 pJ of autozero energy
     - az_energy 0.293 pJ for an all-mismatch search at tt, 1.2 V, counted as VDD times each
       source's sourced charge (limit 1 pJ, row E1 of section 5); az_standby 0.29 nA (limit 20 nA)
   * - A5
     - the specification's rows and faults named the fixed-trip word, which the array might not
       use
     - the specification's rows and faults stay on carom_word8; the autozeroed word carries the
       same rows as project rows at five MOS corners; doc/azword8.rst says why pmos_quarter runs
       on the fixed-trip word only
     - the run lists both words' rows; the faults check catches 7 of 7 on carom_word8

5 Third round: compiler, array views, energy and the sizer's wiring
===================================================================

The third round of the plan's review covered the compiler, the array views, the energy figure and
the sizer's wiring. Each row gives the failing case, its severity, the fix that the plan now
carries, and the test or run that covers it here, or the issue that will build it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - energy taken as the net V times I of the ideal sources, so that a line source gave back
       on its falling edge what it gave on its rising one (0.1375 pJ printed for the autozeroed
       word against 0.2920 pJ drawn)
     - high
     - every source, the supply included, is counted as VDD times the charge that it delivers
       while sourcing over one cycle (benches.energy_lines)
     - tests/test_energy.py: an RC line whose source both sources and sinks, in both orders of
       its edges, gives C VDD and not zero; tests/test_energy_point.py (after signoff): the
       phase lines' charge of the extracted carom_azword8 against a hand calculation from its
       extracted wiring and gate capacitance; rows az_energy and word_energy of ``signoff run
       signoff/carom.toml``. The array's energy row: benches/array_post.py integrates each
       source's sourcing current alone (tests/test_array_post.py, a KEY source that sources and
       sinks, in both orders), 0.4689 pJ a word on the extracted carom_8x8 at tt, 1.2 V (signoff
       run of 4b1eba9), against 0.4714 pJ counted by hand from its lines, phases and gates
       (tests/test_array_hand.py)
   * - S1
     - the sizer scaled the 8-bit word's wiring per bit, so that a 12-bit word's predicted
       margins were 31 % to 45 % off the extracted word's
     - high
     - the sizer draws and extracts its candidate word and solves again until the sizing settles
     - isearchsizer/settle.py draws, extracts (``signoff extract``) and solves again until two
       passes draw the same word (tests/test_settle.py: settling in two passes, a sizing that
       never settles refused, each committed sizing solved again from the extraction it
       records). Rows agreement_m4, _m8 and _m16 of ``signoff run signoff/carom.toml``: m = 8
       within 15 % at tt, ss and ff (10.4, 11.9, 7.6 %); m = 4 at 15.6 % at ff and m = 16 at
       24 to 35 % stay in signoff/pending (doc/sizer.rst, section 5.1)
   * - F1
     - KEY latches open from CLK falling, while LAT is high and the lines are coupled to SUM, so
       that a key launched from that edge moves a line by a whole step before the decision
     - high
     - the KEY and MASK latches are transparent only while RST is high
     - carom_bldrv's latches open on KEN = !CLK & RST, which rises only after RST (ctrl bench
       margin key_closed, at least 0.28 ns in the clean-clone CI of b8bee44 at every point of rows ctrl_order_violations and
       ctrl_order_extremes). The drivers bench changes KEY 50 ps after CLK falls and gives 0
       latch_errors at every corner (row drv_latch_errors of ``signoff run signoff/carom.toml``).
       Every search of the array bench takes its key 50 ps after the CLK fall before it: 0 wrong
       outputs at every point of rows pattern and pattern_quick (``signoff run signoff/carom.toml``
       of 1ca1b3d)
   * - F2
     - CI outgrew 60 minutes on two cores once every run of the plan was counted
     - medium
     - the array faults fail the one-point row pattern_quick, the autozeroed array runs three
       points in CI, the Liberty stays out of the run, and the count is held by measurement
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, timed stage by stage at each step that
       adds runs (doc/ci.rst). With the array's 32 runs and three faults it took 3076 s at 37add0f
       and 2390 s at 569fd22 (doc/ci.rst, section 7)
   * - F3
     - an infeasible m = 16 would leave agreement_m16 with no word to run
     - medium
     - an infeasible width still gets its best sizing, marked infeasible and refused by the
       compiler
     - sizing/m32.toml is written marked infeasible; tests/test_settle.py holds that an
       infeasible width writes its best sizing marked, that ``isearchsizer views`` refuses it and
       that ``--bench-view`` draws it. m = 16 is feasible at 1.08 V, and agreement_m16 and the
       16-bit stretch rows were measured in ``signoff run signoff/carom.toml``.
       ``isearchsizer compile`` refuses a 32-bit ROM on the marked sizing with the line number of
       its first word (tests/test_compiler.py)
   * - F4
     - SUM of a word coupled to its mirrored neighbours, which the lone word's extraction missed
       (4.3 mV on a D_H = 1 word between two matching words at C_1 = 25 fF)
     - high
     - the shared VSS rail on TopMetal1 between the SUM plates of mirrored rows
     - every word is drawn with a TopMetal1 VSS rail centred on each edge (layout/word.py), and
       the sizer's candidate word is extracted with them (doc/sizer.rst, section 2.1). The tiler
       mirrors neighbours so that they share the rail; the extracted carom_8x8 has 0.0128 fF
       between SUMs at most (0.16 mV), and words 1 to 6 are each searched at D_H = 1 between two
       matching words (tests/test_array_bench.py): 0 wrong outputs at every point of row pattern
       (``signoff run signoff/carom.toml`` of 1ca1b3d)

6 Fourth round: line drivers and ctrl
=====================================

The drivers and ctrl depart from the plan's cell table: the OAI21 gate and output stage put PHI
into each line in place of transmission gates on PHI and PHIB, and carom_ctrl holds each
non-overlap by waiting for the phase it follows in place of fixed inverter chains. The proposal
(the circuits of doc/drivers.rst, section 1, before the fixes below) went through one design
review against the requirements and the plan, with hand calculations and schematic ngspice decks
at loads estimated for C_1 = 25 fF. Each row gives the failing case, its severity, the fix now drawn or the reason for
none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - RST rose once PHI had fallen at carom_ctrl, while a bitline was still at 0.6 V, so SUM of
       a word that had matched started the next search 4.15 mV low (ss, 1.08 V, 125 C)
     - high
     - RST waits for PHI through a chain of long-channel inverters whose length the compiler sets
       from the slowest line's settling (one pair, 0.98 ns at -40 C and 1.50 ns at 125 C in
       data/drive_chain.csv, for rom8x8's XL at 0.81 ns in data/drive.csv)
     - ctrl bench with the slowest line on its own driver: margin lines_before_rst, slowest line at
       1 % of VDD before RST reaches 10 %, at least 0.39 ns at every point of rows
       ctrl_order_violations and ctrl_order_extremes (``signoff run signoff/carom.toml`` of the
       clean-clone CI of b8bee44)
   * - D2
     - the latches closed on RST falling, so a KEY change up to 0.24 ns after CLK rose was still
       searched, where the Verilog takes KEY at CLK rising
     - medium
     - the latches open on KEN = !CLK & RST, a phase of carom_ctrl, and close on CLK rising
     - ctrl bench t_hold_ns (CLK to KEN at 50 %), 0.34 ns at ss, 1.08 V, 125 C and 0.14 ns at ff,
       1.32 V, -40 C; drivers bench KEY change 200 ps after KEN falls, 0 latch_errors (both in
       ``signoff run signoff/carom.toml`` of the clean-clone CI of b8bee44)
   * - D3
     - with RST and PHI in series the chain from CLK to PHI exceeds the plan's 0.5 ns ctrl line
     - medium
     - none in this issue: the windows stay per phase, and the chain is printed so that the array's
       search time can be judged against it
     - ctrl bench t_phi_ns (CLK to PHI at 50 %) 1.21 ns at ss, 1.08 V, -40 C and t_line_ns (CLK
       to the slowest line within 1 %) 2.15 ns at ss, 1.08 V, 125 C, in the clean-clone CI of b8bee44;
       the search time of the extracted array is 3.32 ns at worst at tt, ss and ff and 3.80 ns at
       sf (row search_time, ``signoff run signoff/carom.toml`` of 1ca1b3d)
   * - D4
     - the table was built at -40 C only, with an ideal PHI edge and no cap corner
     - medium
     - the table holds -40 C and 125 C and the slower is used; the line path starts from a 200 ps
       PHI edge; plates are taken at wcs (they already were)
     - data/drive.csv; ctrl bench with carom_ctrl's own PHI on the slowest line (t_line_ns)
   * - D5
     - PHI's load was counted as m + 1 gates where each column driver has two on PHI
     - medium
     - none needed: the compiler counts the gates of the drawn descriptions, 2m + 1 OAI21 inputs
     - tests/test_compiler.py: PHI carries 17 OAI21 inputs for eight columns and XL
   * - D6
     - no least CLK low time was stated, and at ss a 1.0 ns low never raises RST
     - low
     - EVAL now rises a few gate delays after PHI falls, not after RST, and the ctrl bench prints
       the least CLK low that keeps EVAL 1 ns ahead of RST falling
     - ctrl bench t_low_min_ns, 3.07 ns at ss, 1.08 V, -40 C in the clean-clone CI of b8bee44
       (doc/drivers.rst)
   * - D7
     - no greatest CLK high time is stated; the reset switch leaks SUM down at ff, 125 C
     - low
     - none in this issue: it bounds the array's long-CLK-high search and the datasheet
     - the array bench's long search holds its matches through CLK high 45 ns (row pattern); the
       datasheet states 45 ns as the longest CLK high run (doc/array8x8.rst, section 3)
   * - D8
     - no drivers or ctrl for the autozeroed array (lines high in reset, REF, RSTB, ENB)
     - medium
     - none in this issue: the autozeroed array is built after the fixed-trip one
     - the autozeroed array's benches, when carom_az8x8 is built
   * - D9
     - the bench checked LAT against EVAL but not LATB against EVALB
     - low
     - the ctrl bench measures LATB at 90 % before EVALB leaves 10 %
     - margin latb_before_evalb, at least 0.28 ns at every point (ctrl bench in the clean-clone CI
       of b8bee44)
   * - D10
     - a column driver of drive 16 is far wider than a column
     - low
     - none in this issue: every driver is one 6.775 um row, 22.9 um wide at drive 1; the tiler
       places the driver row and carries each bitline to its driver
     - the drivers stand in one row below the words with a routing channel (section 7); drc and
       lvs of carom_8x8 in ``signoff run signoff/carom.toml``, and of two other shapes in
       tests/test_tiler.py


7 Fifth round: tiler and array bench
====================================

The tiler departs from the plan's floorplan: the column drivers stand in one row below the words,
wider than the words, with a routing channel, in place of under their own columns (doc/array8x8.rst,
section 1). The proposal (that floorplan, and the array bench's search list and measurement as
doc/array8x8.rst section 5 gives them, with a stated hold of 0.5 ns) went through one design review
against the requirements and the plan. The reviewer's failing cases came from hand calculation
and schematic ngspice decks with stand-in inverter sizes (1 / 3 / 0.18 um) and wire estimated from
the kit's Magic coefficients. Rows H1 and W2 were found by the array bench on the extracted array.
Each row gives the failing case, its severity, the fix now drawn or the reason for none, and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - with carom_ctrl's measured CLK to PHI (1.21 ns) and CLK to lines settled (2.15 ns), the
       budget's SUM to MID (2.0 ns) and latch (0.9 ns) leave -0.05 ns at ss, 1.08 V, and the
       reviewer's search-path deck gave 4.13 to 5.37 ns for 18.5 to 10 mV of match-side overdrive
       at -40 C
     - high
     - none needed on the extracted array: the sized word's SUM to MID is 1.61 ns and the latch
       about 0.1 ns, not the budget's 2.0 and 0.9 ns
     - row search_time of ``signoff run signoff/carom.toml``: 3.32 ns worst at tt, ss and ff (ss,
       1.08 V, -40 C) and 3.80 ns at sf, 1.08 V, -40 C; tests/test_array_point.py holds the ss
       figure to a sum of stage delays
   * - T2
     - XL was sized for 68 fF, its plates and one column of wire to ground; its eight Metal2 lines,
       its channel track and its BLB neighbours make it about 120 fF by the reviewer's count, so that
       drive 1 settles in about 1.4 ns against a 1.0 ns window (the extraction of 079bd19 gave
       146 fF of wire on XL)
     - medium
     - the compiler draws the array, extracts it and chooses every drive again on the extracted
       wire until a pass draws what it extracted (doc/array8x8.rst, section 4); XL is 201.3 fF at
       drive 3 (0.88 ns), PHI and KEN went to drive 6 (compile report of rom8x8 at 1ca1b3d)
     - tests/test_compiler.py (XL over twice its estimate and within its window, a loop that
       never settles refused, a kept wire of another drawing not used); rows drv_settle_ns and
       drv_settle_corners on the new loads (0.88 ns worst)
   * - W2
     - the same underestimate on every phase: in the extracted array of 079bd19 KEN, PHI and RST
       carry 135, 122 and 71 fF of wire against the estimate's 64, 57 and 79 fF of total load
     - medium
     - the same fix as T2
     - as T2; rows ctrl_order_violations and ctrl_order_extremes on the new drives
   * - H1
     - a stated hold of 0.5 ns: in the extracted array of 079bd19 (KEN at drive 2) KEN crossed 10 %
       of VDD 0.87 ns after CLK at ss, 1.08 V, -40 C, so the latches took the complemented key (84
       wrong outputs at -40 C, 48 at 27 C), where the reviewer's deck with KEN on a lumped load held
       at 0.4 ns
     - high
     - the hold is stated as 1.0 ns, and the bench complements KEY and MASK 1.0 ns after CLK rises;
       with KEN at drive 6 (T2) it now reaches 10 % 0.47 ns after CLK at that point
     - row pattern at every point (0 wrong outputs); the hold in doc/array8x8.rst, section 3
   * - T3
     - rom8x8 admits no all-mismatch search (every word holds an x and the groups are complements),
       so the energy row has no search of its own, and the long search would add about 0.6 pJ a word
       of inverter current
     - medium
     - the array bench ends with an energy search: all-mismatch where the ROM allows it, else the
       key that leaves every word the most mismatching bits at once, named in the deck with its
       reason; for rom8x8 key 00011000, every word at D_H = 4
     - tests/test_array_bench.py (the choice on ROMs that allow all-mismatch and on rom8x8); row
       energy, 0.4689 pJ a word at tt, 1.2 V (signoff run of 4b1eba9)
   * - T4
     - the cycle of the rule for a D_H >= 1 word's MATCH was not defined; opened at the key, it
       would count 63 of 144 word-searches wrong on a correct array
     - medium
     - a search runs from its CLK rise to the next, and a held MATCH is judged from LAT falling
       until RST reaches 10 %
     - tests/test_array_post.py (a glitch above VDD/2 before the decision counts, one under it
       does not, a sag just past the band counts)
   * - T5
     - the SUM-to-SUM capacitance is printed but gates nothing; each fF moves a word 6.9 mV
     - low
     - none: the extracted array has 0.0128 fF (0.16 mV; signoff run of 1ca1b3d), and the pattern
       row judges its effect
     - the post script's sum_sum_ff in every array run
   * - T6
     - the first and the last searches had no defined reset around them
     - low
     - none needed: CLK is low for 10 ns before the lead-in, and the run ends 2 ns after the last
       search's period
     - the lead-in's outputs are counted (0 wrong at every point of row pattern, signoff run of
       1ca1b3d)

Checked and not failing, by the reviewer: crosstalk from the channel into a quiet line (SUM
overshoot 0.9 to 2.2 mV), IR drop on the one VDD strap (about 1.5 mV at ff, 1.32 V, 125 C; the
one-sided straps depart from the plan's section 5.1 and are recorded here), VSS rise at the
detectors (1/30 of it reaches the margin), RST at 10 % as the window's end, SUM's leakage over the
long search (0.6 mV), and the neighbour case (words 1 to 6, each between two matching words).


8 Repair of the compiled cycle
==============================

Case K1 of the plan's fourth review round was found by a run of a ROM that no test case held, not
by a reader. Its repair states every ROM's cycle from its own ctrl runs (doc/array8x8.rst, section
3). Rows C1 and C2 were found by those runs on tests/cases/rom16x16.rom. No design review was run
for the repair, because it builds the cycle that the plan's section 5.2 already describes and
changes only the inside of carom_ctrl. Each row gives the failing case, its severity, the fix and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - a 16-word, 16-bit ROM compiled clean, and its array bench on rom8x8's cycle of 5 ns high and
       low gave 292 wrong outputs at ss, 1.08 V, -40 C: KEN opened 0.69 ns before CLK rose, and the
       latches never took the new key (288 and 289 wrong outputs at ss and sf, 1.08 V, -40 C on
       tests/cases/rom16x16.rom, ``signoff sim`` outside CI before the repair)
     - high
     - the compile states each ROM's least CLK high and low and its hold from four ctrl runs (ss
       and sf, 1.08 V, -40 C and 125 C), refuses a ROM past 5 ns high or 10 ns low, and the array
       bench, the ctrl bench and the Verilog run at the stated cycle; the ctrl bench changes the
       latched driver's MASK every cycle and judges ken_takes_mask
     - tests/test_cycle.py, tests/test_cycle_point.py (rom8x8's stated low passes its ctrl run and
       5 % under it fails), tests/test_drive_post.py; fault ctrl_long_chain caught by
       ctrl_order_violations (signoff run of a3cb5a3); the shapes of doc/array8x8.rst, section 11
   * - C1
     - EVAL was held low past PHI's fall by five short inverters, 0.4 ns at ss, 1.08 V, -40 C; the
       16x16 array's EVALB (548 fF at drive 16) turned back before 90 %, and the ctrl bench's
       measures failed
     - medium
     - the first of three hold inverters is long-channel, so that EVAL stays low for more than the
       0.5 ns in which every phase settles
     - the ctrl runs of the three shapes of doc/array8x8.rst, section 11, at all 20 points
   * - C2
     - RST = !(CLK | PHI through the delay chain) rose for a moment as CLK fell when the chain had
       not yet passed PHI's rise: the 16x16 array, clocked 3.9 ns high, had RST at 10 % 0.44 ns
       after CLK fell at ss, 1.08 V, 125 C (two pairs of 1.5 ns), with PHI and the lines still high
     - high
     - the ctrl bench judges chain_before_fall, and the stated CLK high covers the chain's passing
       of PHI's rise
     - tests/test_drive_post.py (the chain just before and just after CLK falls), tests/test_cycle.py
       (CLK high set by the chain), the 16x16 ctrl runs

9 Agreement as drawn and the served range
=========================================

The sizer's second and third agreement attempts worked the fourth round's cases G1, G3, G4 and G5 of
the plan's review, and three cases that their own runs found. The figures name the signoff run of the working tree
on six cores that preceded the commit that closes these rows (its figures are in doc/sizer.rst,
section 5.2).

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - G1
     - a budget at one width and corner cannot separate the error's terms
     - medium
     - the budget runs at m = 4 (tt, sf, fs, ff) and m = 16 (tt, sf, fs) on the extracted words, each
       term fitted as a constant plus a share of the trip offset (doc/sizer.rst, section 5.3). The
       share at m = 4 (0.22 of the trip offset) was the bench's reading of x* through SUM's
       level-dependent capacitance, which the model left out; the model now reads its margins on
       the line as the benches do, and every agreement row holds within 6 %. A constant phi_F offset
       of -1 to -2.8 mV at m = 4 remains, under 3 % of its margins
     - ``python -m isearchsizer.budget`` on signoff's agree4 and agree16 run folders (section 5.3);
       tests/test_budget.py (three-rate fit, corner fit, decks, logs, held phi_F of m = 16 against
       the model within 0.5 mV, the two readings); the agreement rows of ``signoff run
       signoff/carom.toml``
   * - G3
     - near a skewed corner's zero margin the agreement grows without bound, and a width whose
       fixed trip fails there without mismatch was called served
     - high
     - a fixed-trip width whose margin is at or below zero at any skewed point (sf and fs with each
       cap corner, every supply from the sizing's up and every temperature) is infeasible for the
       fixed trip and pointed to ``--detector autozero``; the sizer tries larger units before it
       refuses; m = 16 at 1.08 V is now refused (-14.5 mV at fs/wcs) and 16-bit ROMs with it
     - tests/test_skewed.py (zero refused, 0.01 mV served, both orders), tests/test_agree_post.py
       (each side), tests/test_sizer.py (widest width 8 with ideal parts, 9 refused),
       tests/test_compiler.py (16-bit ROM refused)
   * - G4
     - equations (4) and (5) carried Q_inj with opposite meanings
     - medium
     - the model's sign was already the plan's revised one (charge taken from SUM); a second
       simulation places a known charge on SUM and the model gives its level within 0.2 mV, and the
       opposite sign misses by 15 mV; on the extracted word the lines-low probe measures the
       constant terms together (-2.5 to -3.4 mV at m = 4, -0.22 mV at m = 16)
     - tests/test_budget.py::test_the_injection_term_has_the_sign_and_size_of_a_charge_taken_from_sum;
       the lines_low probe of doc/sizer.rst, section 5.3
   * - G5
     - two budget probes did not measure what they were assigned
     - medium
     - the latch's probe holds LAT and LATB at their decision levels through the ramp (0.06 to 0.11 mV
       at m = 4); the ramp runs at 400, 800 and 1600 ns and is fitted as x0 + k r + L / r, whose x0
       matches the extracted detector's DC trip to 0.001 mV at every point, leaving a lag of 0.24 mV
       (m = 4) and 0.04 mV (m = 16) at the bench's rate
     - tests/test_budget.py (the fit in both orders of the rates, refusals); the lat_held and rate
       probes of doc/sizer.rst, section 5.3
   * - D1
     - with the skewed corners at each cap corner, the 8-bit word at the least unit side that meets
       the target (1.94 um, the committed sizing) keeps -2.0 mV at fs/wcs, 1.08 V, 27 C
     - high
     - the sizer raises the unit side to 2.895 um (C_1 13.03 fF), where the least skewed margin is
       0.01 mV; margin/sigma 5.40, area estimate 799 um2 against 637 um2
     - ``make sizing`` (sizing/m8_report.txt); the spec rows of the signoff run above
   * - D2
     - the larger units put 88.6 fF on BLB1; the drive table gave drive 1 0.989 ns, within the
       1 ns window, and the drivers bench on the extracted array 1.024 ns (drv_settle_ns failed),
       with two delay pairs that stretched the stated cycle to 4.7 / 6.1 ns
     - high
     - a line's drive must settle within 0.95 of its window by the table; BLB1 takes drive 2, the
       chain one pair, and the stated cycle is 4.2 / 4.3 ns
     - tests/test_compiler.py (the share, the window in the refusal); drv_settle_ns in the signoff
       run above
   * - D3
     - in the sweep of every width from 4 to 24 bits, m = 12 at 1.08 V ended unsettled after 8
       passes: refused at every pass, its best sizing hopped between two inverters drawn on each
       other's wiring
     - high
     - a width refused on the extraction of every drawing tried is refused with the last pass's
       reason and best sizing; a width served on any pass that does not settle stays unsettled
     - tests/test_settle.py (refused on every drawing, both orders; served once, unsettled); the
       sweep of doc/sizer.rst, section 6


10 Views and datasheet conditions
=================================

The compiled views and the array datasheet were worked against a consumer's use of them. The cases
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - V1
     - at the least CLK high, the Verilog model's MATCH rose as CLK fell, so a flop on CLK falling
       read every match as 0
     - low
     - MATCH rises at the compile's search time, under the least CLK high
     - tests/test_verilog.py (a flop on CLK falling)
   * - V2
     - the array datasheet gave no MATCH load, input edges, longest CLK high or mismatch caveat,
       each of which a user can fail
     - low
     - doc/array8x8.rst, sections 2, 3, 6 and 10, state them
     - documents only, no test
