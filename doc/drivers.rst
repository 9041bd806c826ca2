=================================================================
carom_bldrv, carom_xldrv and carom_ctrl: line drivers and phases
=================================================================


1 Design
========

An array takes CLK, KEY[m], MASK[m] and the supply. carom_ctrl makes every phase of the search
cycle from CLK, one carom_bldrv per column drives BL and BLB, and carom_xldrv drives XL. All three
are drawn with the kit's sg13_lv_nmos and sg13_lv_pmos PCells at L = 0.13 um, except the delay
chain of carom_ctrl (L = 1.0 um). They are described once in isearchsizer/cells.py and drawn by
isearchsizer/layout/logic.py, two device rows under a Metal1 VDD rail and over a Metal1 VSS rail,
6.775 um tall for every driver, with nets on Metal3 tracks and Metal4 joins.

The column driver holds KEY and MASK in two latches that are open while KEN is high. Each latch
is a clocked inverter, an inverter and a clocked feedback inverter. An OAI21 gate and an output
inverter of drive k give BL = PHI & (MASK | !KEY) and BLB = PHI & (MASK | KEY), so both lines
are low while PHI is low (the reset encoding of the architecture's section 1.2). The gating with
PHI sits in the OAI21, where the plan's first cell table had transmission gates on PHI and PHIB
and a pull-down on PHIB, so PHIB is not made. carom_xldrv is the same OAI21 and output stage with
the MASK and KEY inputs tied to VDD, so that XL follows PHI on the bitlines' own path.

carom_ctrl sets each long phase from a CLK edge and holds each non-overlap by waiting for the line
that must move first, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Phase
     - Logic
     - Rises
     - Falls
   * - RST
     - !CLK & !PHI, PHI taken through the delay chain
     - after PHI has fallen and the chain has run
     - on CLK rising
   * - LAT, LATB
     - CLK & !RST
     - after RST has fallen
     - on CLK falling (the decision)
   * - PHI
     - !RST & (CLK | LAT), from the drivers' OAI21 and stage
     - after RST has fallen
     - after LAT has fallen and CLK is low
   * - EVAL, EVALB
     - CLK | LAT | !PHI, PHI taken through three inverters, the first long-channel
     - about 0.5 ns after PHI has fallen
     - after LAT has fallen
   * - KEN
     - !CLK & RST
     - after RST has risen
     - on CLK rising

RST, LAT and PHI are sensed at carom_ctrl's outputs through two inverters. EVAL is held low past
PHI's fall by a long-channel inverter and two short ones. With five short inverters, as first drawn,
the hold was 0.4 ns at ss, 1.08 V, -40 C, and a 16-word, 16-bit array's EVALB (548 fF at drive 16)
turned back before it reached 90 %, so that the ctrl bench's measures failed (``signoff sim`` of
that ROM's ctrl bench, outside CI). The long-channel inverter holds EVAL low for at least the 0.5 ns
window in which every phase settles. The delay chain holds
RST until the slowest line has settled low (review D1), and the compiler sets its length from
the slowest line's settling. KEN closes the KEY and MASK latches on CLK rising itself (review D2),
so KEY and MASK are taken at CLK rising with the hold below, and a KEY launched from CLK falling
waits until RST has risen (review F1). With CLK low the only consistent state is RST, EVAL and
KEN high, PHI and LAT low.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Side
   * - carom_bldrv_{k_BL}_{k_BLB}
     - KEN KEY MASK PHI BL BLB VDD VSS
     - KEN and PHI on Metal3 across the cell at y = 0.35 and 3.40 um, BL and BLB at the top, KEY and MASK at the bottom, on Metal4
   * - carom_xldrv
     - PHI XL VDD VSS
     - PHI across as above, XL at the top
   * - carom_ctrl
     - CLK RST PHI EVAL EVALB LAT LATB KEN VDD VSS
     - CLK at the bottom, the phases at the top

2 Sizing by the compiler
========================

``isearchsizer compile ROM`` (``make views`` runs it on tests/cases/rom8x8.rom) reads a ROM of 1
to 16 words whose width has a sizing, sizes every line's and phase's output stage, and writes the
netlists, the layouts and a report of the drives (build/views/compile/{rom}.toml). The drives
drawn are 1, 2, 3, 4, 6, 8, 12 and 16 fingers of 1.0 um nMOS and 2.0 um pMOS. The stage before
the output has ceil(k / 4) fingers. A column driver is named by its two drives, and an array holds
one cell per pair used.

The load of a line is n_0 C_1 on BL_i, n_1 C_1 on BLB_i and n_x C_1 on XL, at the wcs cap corner,
with each plate's Metal5 to substrate, plus a Metal2 line over the rows. The load of a phase is
every word's gates on it, the drivers' gates on it (2m + 1 OAI21 inputs on PHI), and its Metal3
line up the detector column, or along the driver row for KEN and PHI. Layer capacitances come from
the kit's Magic extraction deck. That estimate is only the first pass: the compiler then draws the
whole array, extracts it and chooses every drive again on the extracted wire until the drives
settle (doc/array8x8.rst, section 4).

Each line takes the least drive whose settling by the table, from PHI at 50 % until the line stays
within 1 % of VDD, is at most 0.95 of its 1.0 ns window (drive.LINE_TABLE_SHARE), and each phase
the least within 0.5 ns. The share was set when the word was resized for the skewed corners
(doc/sizer.rst, section 6): the table put rom8x8's BLB1 (88.6 fF) at 0.989 ns with drive 1, and the
drivers bench on the extracted array gave 1.024 ns at ss, 1.08 V, -40 C (a signoff run on six cores
of the working tree before the share, spec row drv_settle_ns), so a table figure within 3.5 % of the
window is not taken. data/drive.csv holds that
settling for every drive and load from 5 fF to 5 pF, at ss, 1.08 V, at -40 C and 125 C, of which
the slower is used; the line path starts from a 200 ps PHI edge. It is written with
data/drive_devices.csv (the output stage's resistance near its settled level), data/drive_gates.csv
(gate capacitance per um) and data/drive_chain.csv (the delay chain's pair delay) by ``make
drive-table`` (65 s with five runs at a time, the run that wrote the committed tables). A ROM that a line or phase cannot settle in its
window with drive 16 is refused with the heaviest such line, its load and its settling, and
nothing is written. ``isearchsizer compile`` refuses in the same way, each with its line number,
another character, ragged widths, no word, more than 16 words, and a width with no sizing or an
infeasible one.

3 Figures of rom8x8
===================

tests/cases/rom8x8.rom holds eight words of eight bits. Even rows hold 10110010 and odd rows its
complement, each word with one don't-care on the diagonal, so every column holds 0, 1 and x. The
figures of this section were taken on the estimated loads, before the compiler sized on the
extracted array, and name their runs. The drives of the extracted array (XL at drive 3, PHI and KEN
at drive 6) and the drivers and ctrl figures on them are in doc/array8x8.rst, section 4. On the
estimated loads the compile gave the drives in the following table.

.. list-table::
   :header-rows: 1

   * - Line or phase
     - Load
     - Drive
     - Settling in the table
   * - BL, BLB (3 or 4 plates)
     - 33.7 or 40.6 fF
     - 1
     - 0.44 or 0.50 ns
   * - XL (8 plates)
     - 68.4 fF
     - 1
     - 0.81 ns
   * - RST, LAT, LATB, EVAL
     - 17.8 to 38.9 fF
     - 1
     - 0.27 to 0.46 ns
   * - PHI, EVALB, KEN
     - 56.6 to 66.7 fF
     - 2
     - 0.42 to 0.48 ns

Every column driver is carom_bldrv_1_1, and the delay chain has one pair. In ``signoff run
signoff/carom.toml`` of the clean-clone CI of b8bee44, carom_bldrv_1_1 is 22.93 x 6.775 um
(155.35 um2), carom_xldrv 5.08 x 6.775 um (34.42 um2) and carom_ctrl 298.44 um2, and all three
are clean in DRC, LVS and extraction.

The drivers bench runs carom_bldrv_1_1 of column 0 (BL0 33.7 fF, BLB0 40.6 fF) and carom_xldrv on
XL's 68.4 fF, with ideal KEN and PHI. It drives seven searches: KEY 0, KEY 1, mask, a KEY change 50
ps after CLK falls, a KEY change 200 ps after the latches close, and two more. It prints the
settling of every edge from PHI at 50 % to within 1 % of VDD, and the line levels that a KEY change
reached. Its figures on the extracted cells, from ``signoff run signoff/carom.toml`` in the
clean-clone CI of commit b8bee44, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Point
     - BL
     - BLB
     - XL (slowest)
     - Latch errors
   * - ss, 1.08 V, -40 C
     - 0.593 ns
     - 0.637 ns
     - 0.792 ns
     - 0
   * - tt
     - 0.403 ns
     - 0.437 ns
     - 0.559 ns
     - 0
   * - ss
     - 0.484 ns
     - 0.524 ns
     - 0.671 ns
     - 0
   * - ff
     - 0.331 ns
     - 0.357 ns
     - 0.451 ns
     - 0
   * - sf
     - 0.390 ns
     - 0.418 ns
     - 0.519 ns
     - 0
   * - fs
     - 0.416 ns
     - 0.454 ns
     - 0.595 ns
     - 0

The worst, 0.792 ns on XL at ss, 1.08 V, -40 C, meets the 1.0 ns of row drv_settle_ns. As a hand
check, XL's stage (drive 1) has a pMOS resistance of 1.243 kohm near VDD and reaches 50 % 0.331 ns
after PHI in the table, so t = 0.331 + 1.243 kohm x 68.4 fF x ln 50 = 0.663 ns, 16 % under the
extracted figure (tests/test_drive_point.py holds them within 30 %).

The ctrl bench runs the extracted carom_ctrl on rom8x8's phase loads, clocked at the ROM's stated
cycle (doc/array8x8.rst, section 3), with the slowest line on its own driver from carom_ctrl's PHI
and KEN. That driver's MASK changes in every cycle, 50 ps after CLK falls, so that its latch must
take a new value in each KEN window. It prints each ordering as a margin in ns (negative when
violated) and counts the violations. The ordering ken_takes_mask requires the latch's output to be
within 10 % of its new level before KEN falls to 50 % after the next CLK rise, and chain_before_fall
requires the delay chain's output (spd, PHI through the chain) to reach 90 % before CLK falls to
50 %, because RST = !(CLK | spd) would otherwise rise for a moment while PHI and the lines are
still high. A 16-word, 16-bit array with two delay pairs, clocked 3.9 ns high, gave that glitch at
ss, 1.08 V, 125 C, where the chain's pair takes 1.5 ns. The deck runs at a
charge tolerance of 0.1 fC, because at the default of 10 fC a MASK edge 25 ps after CLK's fall left
the step at 1e-23 s on the next CLK rise (ss, 1.08 V, -40 C), and the latch's charges are a few fC.
The figures below, up to section 4, were taken at the earlier cycle of 10 ns at half duty, before
the stated cycle and the MASK change. Rows ctrl_order_violations and
ctrl_order_extremes (tt, ss, ff, sf and fs, each at its nominal point and at 1.08 V and 1.32 V,
-40 C and 125 C, 25 runs) gave no violation in the same run. The least margins are listed in the
following table. Commit 07a4623 steps both decks at 10 ps in place of 1 and 2 ps, which moved no
crossing by more than 2 ps at ff and ss.

.. list-table::
   :header-rows: 1

   * - Ordering
     - Least margin
     - At
   * - EVAL at 90 % at least 1 ns before RST leaves 90 %
     - 1.930 ns
     - ss, 1.08 V, -40 C
   * - RST at 10 % before PHI at 10 %
     - 0.282 ns
     - ff, 1.32 V, -40 C
   * - LAT at 10 % before EVAL leaves 90 %
     - 0.305 ns
     - ff, 1.32 V, -40 C
   * - LATB at 90 % before EVALB leaves 10 %
     - 0.279 ns
     - ff, 1.32 V, -40 C
   * - LAT at 10 % before PHI leaves 90 %
     - 0.181 ns
     - ff, 1.32 V, -40 C
   * - PHI at 10 % before RST reaches 10 %
     - 0.661 ns
     - ff, 1.32 V, -40 C
   * - slowest line at 1 % before RST reaches 10 %
     - 0.392 ns
     - ff, 1.32 V, -40 C
   * - KEY latches closed (KEN at 50 %) from before PHI reaches 10 % until the lines are at 1 %
     - 0.281 ns
     - ff, 1.32 V, -40 C

The bench also prints the timing that the array and its datasheet need, listed in the following
table (largest over the 25 runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest
     - At
   * - KEY and MASK hold after CLK rising (CLK to KEN at 50 %)
     - 0.340 ns
     - ss, 1.08 V, 125 C
   * - CLK to PHI at 50 %
     - 1.212 ns
     - ss, 1.08 V, -40 C
   * - CLK to the slowest line within 1 %
     - 2.154 ns
     - ss, 1.08 V, 125 C
   * - least CLK low time
     - 3.070 ns
     - ss, 1.08 V, -40 C

CLK to PHI is longer than the plan's 0.5 ns ctrl line because RST, its sensing and PHI are in
series. The search time row of the array will judge the whole chain.

4 Planted faults
================

Three faults guard the fixes of the design reviews (doc/design_review.rst, sections 6 and 8), each a
patch under tests/faults/ that signoff's faults check applies to a copy and builds with ``make views
benches``. ctrl_no_wait feeds RST's gate from PHI in place of the delay chain's output and must
fail ctrl_order_violations; the chain stays drawn, because the ctrl bench probes its output. key_latch_open holds the KEY latch open and must fail drv_latch_errors.
ctrl_long_chain draws carom_ctrl with twice the delay pairs that the compile chose, while the cycle
stays the one stated for the chain as chosen (the build takes the cycle kept for the drawing's key),
and must fail ctrl_order_violations.
Run once on patched copies with ``signoff sim signoff/carom.toml ctrl --corner tt`` and ``signoff
sim signoff/carom.toml drivers --corner tt``, the first gave lines_before_rst violated by 281.6 ps
in both measured cycles, and the second gave 3 wrong line levels (BL at 0.494 V where low was
expected in the search whose KEY changed 50 ps after CLK fell, and both lines wrong in the next).

5 Corner crossings
==================

``signoff sim signoff/crossings.toml drivers --corner NAME`` and ``signoff sim
signoff/crossings.toml ctrl --corner NAME`` were run once for each crossing of
signoff/crossings.toml on the extracted cells of commit b8bee44. The decks were regenerated with
the 10 ps step of commit 07a4623 while the runs were under way, so the drivers run of sf_hot_high
and every run of fs_cold_low, fs_cold_high and fs_hot_high stepped at 10 ps, and the earlier runs
at 1 ps and 2 ps. Each ctrl run also covers the four points of row ctrl_order_extremes at that corner's
process and cap. The drivers bench's loads are capacitors at the compile's wcs values, so its
cap corner changes nothing. The figures at each crossing's own point are given in the following
table.

On the drives that the compiler now chooses from the extracted array (doc/array8x8.rst, section
4), ``signoff sim signoff/crossings.toml drivers ctrl --corner NAME`` was run again at all 14
crossings in one command on commit 1ca1b3d. The slowest settling was 0.882 ns (XL at drive 3,
ss_cold_low), with no latch error at any crossing and no ordering violation at any of the 70 ctrl
points. The table below holds the earlier runs on the estimated loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slowest settling
     - Latch errors
     - Ordering violations (all five points)
     - Least ctrl margin (LAT before PHI)
   * - ss_cold_low (ss, wcs, 1.08 V, -40 C)
     - 0.792 ns
     - 0
     - 0
     - 0.502 ns
   * - ff_hot_low (ff, bcs, 1.08 V, 125 C)
     - 0.549 ns
     - 0
     - 0
     - 0.267 ns
   * - ss_bcs (1.2 V, 27 C)
     - 0.671 ns
     - 0
     - 0
     - 0.374 ns
   * - ff_wcs (1.2 V, 27 C)
     - 0.451 ns
     - 0
     - 0
     - 0.222 ns
   * - sf_hot_low
     - 0.647 ns
     - 0
     - 0
     - 0.346 ns
   * - fs_hot_low
     - 0.742 ns
     - 0
     - 0
     - 0.368 ns
   * - sf_cold_low
     - 0.601 ns
     - 0
     - 0
     - 0.372 ns
   * - sf_cold_high
     - 0.425 ns
     - 0
     - 0
     - 0.227 ns
   * - sf_hot_high
     - 0.487 ns
     - 0
     - 0
     - 0.235 ns
   * - fs_cold_low
     - 0.685 ns
     - 0
     - 0
     - 0.390 ns
   * - fs_cold_high
     - 0.479 ns
     - 0
     - 0
     - 0.235 ns
   * - fs_hot_high
     - 0.559 ns
     - 0
     - 0
     - 0.246 ns
