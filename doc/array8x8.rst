============================================================
carom_8x8: the 8-word, 8-bit array of tests/cases/rom8x8.rom
============================================================


1 Design
========

carom_8x8 holds the eight words of tests/cases/rom8x8.rom, one column driver per bit, the XL
driver and carom_ctrl, so that only CLK, KEY[7:0], MASK[7:0] and the supply come from outside.
``isearchsizer compile tests/cases/rom8x8.rom`` (``make views``, or ``make array`` for the array
and its bench alone) writes its netlist from the same description that the tiler
(isearchsizer/layout/array.py) draws. Even rows hold 10110010 and odd rows its complement, each
word with one x on the diagonal, so that a search with one bit unmasked tests all eight words.

The words are the drawn carom_word8 rows, 10.27 um apart between the centres of their TopMetal1
VSS rails. Word 0 is at the bottom, and odd rows are mirrored about their own axis, so that two
neighbours share one rail and no SUM strip faces another word's SUM (review F4). Every BL, BLB and
XL runs as one straight Metal2 line through all rows, and the phase lines RST, EVAL, EVALB, LAT and
LATB run as straight Metal3 lines up the detector and latch column. The words' Metal3 XL straps
join the eight XL lines, so one of them reaches the XL driver.

A column driver is 22.9 um wide at drive 1, against a bit column of 3.54 um, so the drivers cannot
stand under their own columns as the plan's section 5.1 draws them. They stand in one row below the
words (XL driver, then bit 7 to bit 0), followed by a 3 um gap and carom_ctrl, with the words
right-aligned over carom_ctrl. A routing channel between the driver row and the words gives every
line and phase a Metal3 track of its own, 0.6 um apart. Lines come down on Metal2 from the words
and go up on Metal4 from the drivers' pins, so no two nets cross on one layer. PHI and KEN reach
the drivers' across lines through the gap. VSS is a Metal1 bus under the words, joined to every
word's rails through the words' left tie column and taken down the left side to the driver row.
VDD is one Metal3 strap on the right from the driver row's rail to every word's VDD rail, and the
MATCH lines leave on Metal2 past it.

The drawing is 254.6 um by 108.8 um, 27 698 um2 or 433 um2 a bit (signoff run of commit 1ca1b3d,
figure carom_8x8.area_um2). The stretch row area_per_bit (2560 um2) is missed by more than ten
times, mostly because the drivers' row is four times as wide as the words. The words alone take
63.3 um by 82.2 um.


2 Ports
=======

The ports of carom_8x8 are listed in the following table. The ports are labelled on their metal
in the top cell, as are SUM0 to SUM7, RST, EVAL, EVALB, LAT, LATB, PHI and KEN for benches.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Metal and place
     - Function
   * - CLK
     - in
     - Metal4, bottom edge of carom_ctrl
     - search clock, a search while high, reset while low
   * - KEY0 to KEY7
     - in
     - Metal4, bottom edge of each column driver
     - search key, bit 0 the least significant
   * - MASK0 to MASK7
     - in
     - Metal4, bottom edge of each column driver
     - 1 masks the bit (a match whatever is stored)
   * - MATCH0 to MATCH7
     - out
     - Metal2, right edge
     - high while word n matches, from the search time until RST rises
   * - VDD
     - supply
     - Metal3 strap, right side
     - 1.08 V to 1.32 V
   * - VSS
     - supply
     - Metal1 bus, left side
     - ground, the substrate's too


3 Search cycle
==============

A search takes one CLK period (10 ns in the bench, CLK high 5 ns). KEY and MASK are taken as CLK
rises, and the KEY and MASK latches open again only after RST has risen, so a key launched from
CLK falling, while LAT is still high, never reaches the lines of the search in progress
(review F1). MATCH rises within the search time after CLK rises and holds until RST rises after
CLK falls, so a consumer samples it on the falling CLK edge. The timing is given in the following
table, from the array bench on the extracted array (commit 1ca1b3d).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Condition
   * - search time, CLK at 50 % to MATCH at 90 %
     - 3.32 ns worst at tt, ss and ff; 3.80 ns at sf
     - ss, 1.08 V, -40 C; sf, 1.08 V, -40 C
   * - KEY and MASK setup to CLK rising
     - held from 50 ps after the CLK fall before
     - every bench search
   * - KEY and MASK hold after CLK rising
     - 1.0 ns
     - complemented KEY and MASK at every point of row pattern
   * - CLK high
     - at least the search time; 45 ns held a match
     - long search of the bench
   * - CLK low
     - at least 3.1 ns
     - least CLK low of the ctrl bench (doc/drivers.rst)

A hold of 0.5 ns was first stated. On the drives of the estimated wire (commit 079bd19, KEN at
drive 2) the array bench then gave 84 and 48 wrong outputs at ss, 1.08 V, -40 C and 27 C. At -40 C
every one was a match missed because the latches took the complemented key. The KEN line crosses
the eight column drivers and the channel, and in that extracted array it fell to 50 % 0.45 ns and
to 10 % 0.87 ns after CLK, against 0.34 ns to 50 % on the ctrl bench's lumped load. The hold of
1.0 ns was kept when KEN went to drive 6. In the present array KEN reaches 50 % 0.36 ns and 10 %
0.47 ns after CLK at ss, 1.08 V, -40 C and 27 C (the array deck with KEN probed, run once outside
CI on 569fd22), which leaves 0.53 ns of the stated hold.


4 Drives
========

The compiler first chooses each drive on estimated wire, then draws the array, extracts it with
``signoff extract`` and chooses again on each line's and phase's extracted capacitance, counting
every neighbour as still. It repeats until a pass draws the array that it extracted, and refuses
a ROM whose drives still change after four passes. For rom8x8 the drives settled in three passes.
The settled wire is kept in data/wiring/rom8x8.json, which ``make array`` reads, so that the
array faults build without extracting their faulted layout, and signoff's rebuilt check compares
it with the fresh extraction of ``make views``. The choices at ss, 1.08 V and the slower of -40 C
and 125 C are given in the following table (build/views/compile/rom8x8.toml).

.. list-table::
   :header-rows: 1

   * - Line or phase
     - Load (fF)
     - Drive
     - Settling (ns)
   * - BL0 to BL7 and BLB0 to BLB6 (15 lines)
     - 43.8 to 85.8
     - 1
     - 0.58 to 0.96
   * - BLB7
     - 91.1
     - 2
     - 0.64
   * - XL
     - 201.3
     - 3
     - 0.88
   * - RST
     - 78.7
     - 2
     - 0.48
   * - PHI
     - 149.2
     - 6
     - 0.48
   * - EVAL
     - 54.9
     - 2
     - 0.37
   * - EVALB
     - 90.9
     - 3
     - 0.43
   * - LAT
     - 58.1
     - 2
     - 0.39
   * - LATB
     - 69.1
     - 2
     - 0.44
   * - KEN
     - 166.3
     - 6
     - 0.39

On the estimate alone XL was 68.4 fF at drive 1. Its eight Metal2 lines and its channel track
carry 146 fF of wire in the extraction of that drawing (the array bench's netlist at ss, 1.08 V,
-40 C on 079bd19), most of it to the BLB line beside it in every column, so
it settled past its 1.0 ns window (review T2).


5 Array bench
=============

The array bench (isearchsizer/array_bench.py, benches/array.sp, post script
benches/array_post.py) runs on the extracted carom_8x8 with carom_ctrl and the drivers inside, and
5 fF on each MATCH. Its search list and expected outputs come from rom.py's behavioural model and
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Search
     - Key and mask
     - Words
   * - 0, lead-in
     - 01001101, nothing masked
     - odd words match, even words D_H = 7
   * - 1 to 16
     - bit j alone searched for 0 and for 1, the value whose D_H = 1 words matched just before first
     - one group matches, each word of the other D_H = 1 between two matching words, the word with
       its x on bit j matching both ways
   * - 17, long search
     - 10110010, nothing masked, CLK high 40 ns longer
     - even words match and must hold, odd words D_H = 7
   * - 18
     - bit 1 alone searched for 0
     - word 0 D_H = 1 after its long match
   * - 19
     - everything masked
     - every word matches at once

Every D_H = 1 of a word in searches 1 to 16 follows a match of that word, every stored bit is the
one mismatch of some search, every x is searched both ways, and words 1 to 6 each sit at D_H = 1
between two matching neighbours (tests/test_array_bench.py). Each key arrives 50 ps after the CLK
fall before its search (review F1) and is complemented, mask included, 1.0 ns after CLK rises
(review case 3), so that a latch that took its key late makes every match a mismatch.

The post script reads the waveforms that ngspice writes (array.dat). A search runs from its CLK
rise to the next. A wrong output is counted, once for each word and search, where MATCH leaves
10 % of VDD of the model's value between LAT falling and RST reaching 10 % of VDD, or where the
MATCH of a D_H >= 1 word passes VDD/2 anywhere in the search. The search time is CLK at 50 % to
MATCH at 90 % for the slowest matching word of any search. A match that never reaches 90 % is
timed to the end of its search, which the row refuses. The post script also prints the largest
SUM-to-SUM capacitance of the extracted netlist. The deck steps at most 100 ps, which moved the
search time by 0.014 ns from a 10 ps step at tt, 1.08 V, 27 C and ran 5.4 times faster (two runs of
the array deck on the extracted array of 079bd19, outside CI).


6 Figures
=========

``signoff sim signoff/carom.toml array drivers ctrl -j 7`` on the extracted array of commit
1ca1b3d gave no wrong output at any of its 30 points (tt, ss, ff, sf and fs at 1.08 V and 1.32 V
and -40, 27 and 125 C), and pattern_quick (tt, 1.08 V, 27 C) gave none. ``signoff run
signoff/carom.toml`` on the same commit gave the same figures. The search times in ns are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.08 V, -40 C
     - 1.08 V, 27 C
     - 1.08 V, 125 C
     - 1.32 V, -40 C
     - 1.32 V, 27 C
     - 1.32 V, 125 C
   * - tt
     - 2.514
     - 2.358
     - 2.324
     - 1.511
     - 1.526
     - 1.627
   * - ss
     - 3.320
     - 3.052
     - 2.904
     - 1.764
     - 1.799
     - 1.898
   * - ff
     - 1.982
     - 1.894
     - 1.970
     - 1.253
     - 1.293
     - 1.453
   * - sf
     - 3.800
     - 3.208
     - 3.391
     - 1.840
     - 1.799
     - 2.063
   * - fs
     - 2.224
     - 2.157
     - 2.151
     - 1.390
     - 1.428
     - 1.535

The largest SUM-to-SUM capacitance is 0.0128 fF, between rows 1 and 2, 3 and 4, and 5 and 6, which
share a lower edge. At 84 fF on SUM it moves a D_H = 1 word by 0.16 mV beside a matching
neighbour. With drives on the estimated wire (commit 079bd19), fs, 1.08 V, 125 C gave 45 wrong
outputs, each a D_H = 1 word's MATCH at 0.109 V as LAT fell, against a band of 0.108 V.

tests/test_array_point.py holds the search time at ss, 1.08 V, -40 C to a sum of stage delays
within 35 %. CLK to PHI is taken from the ctrl bench (1.36 ns), PHI to the slowest line (BLB6,
85.8 fF at drive 1) at 50 % from the drive table (0.37 ns), SUM to MID from the sizing (1.61 ns),
and MID to MATCH at 90 % from the latch's two series pMOS charging MATCH's 9.1 fF (0.10 ns). The
sum of 3.44 ns lies 4 % over the 3.32 ns simulated (signoff run of 1ca1b3d).

The drivers and ctrl benches on the settled drives give the figures in the following table, at
their rows' points (signoff run of 1ca1b3d).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Point
   * - slowest line settling (XL, 201 fF, drive 3)
     - 0.882 ns
     - ss, 1.08 V, -40 C (drv_settle_ns)
   * - slowest settling at each corner's own point
     - 0.734 ns
     - ss (drv_settle_corners)
   * - latch errors, ordering violations
     - 0
     - every point of their rows
   * - CLK to PHI, CLK to the slowest line within 1 %
     - 1.360 ns, 2.408 ns
     - ss, 1.08 V, -40 C
   * - CLK to KEN at 50 % (the ctrl bench's hold)
     - 0.372 ns
     - ss, 1.08 V, -40 C
   * - least CLK low
     - 3.074 ns
     - ss, 1.08 V, -40 C


7 Faults
========

The array's planted faults are patches of the tiler, applied by signoff to a copy and built with
``make array``, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result (faults check of the signoff run of 1ca1b3d)
   * - cmim_open_array
     - row 3's most significant bit cell drawn without its plate's Metal5 tab and Via4
     - lvs:carom_8x8
     - 320 nets in the layout against 319
   * - cmim_open_array_pattern
     - the same patch
     - spec:pattern_quick
     - 1 wrong output: word 3 matched at D_H = 1 when bit 7 alone was searched
   * - sum_short_array
     - SUM2 dropped onto the plate tab of row 2's most significant bit cell (BLB7)
     - spec:pattern_quick
     - 7 wrong outputs, word 2 matching at D_H = 1


8 Corner crossings
==================

``signoff sim signoff/crossings.toml array --corner NAME`` was run once for each of the 14
crossings of signoff/crossings.toml on the extracted array of commit 1ca1b3d (one command with
every name, eight runs at a time, 16.6 minutes). Each crossing's process and cap corner were also
run at the six points of row pattern and at the point of pattern_quick, 112 runs in all, and none
gave a wrong output. The figures are given in the following table, the search times in ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wrong outputs (all its points)
     - Search time at its own point
     - Slowest search time of its six points
   * - ss_cold_low (ss, wcs, 1.08 V, -40 C)
     - 0
     - 3.320
     - 3.320
   * - ff_hot_low (ff, bcs, 1.08 V, 125 C)
     - 0
     - 1.970
     - 1.982
   * - ss_bcs (ss, bcs, 1.2 V, 27 C)
     - 0
     - 2.494
     - 3.889
   * - ff_wcs (ff, wcs, 1.2 V, 27 C)
     - 0
     - 1.423
     - 1.790
   * - sf_hot_low (1.08 V, 125 C)
     - 0
     - 3.391
     - 3.800
   * - fs_hot_low (1.08 V, 125 C)
     - 0
     - 2.151
     - 2.224
   * - sf_cold_low (1.08 V, -40 C)
     - 0
     - 3.800
     - 3.800
   * - sf_cold_high (1.32 V, -40 C)
     - 0
     - 1.840
     - 3.800
   * - sf_hot_high (1.32 V, 125 C)
     - 0
     - 2.063
     - 3.800
   * - fs_cold_low (1.08 V, -40 C)
     - 0
     - 2.224
     - 2.224
   * - fs_cold_high (1.32 V, -40 C)
     - 0
     - 1.390
     - 2.224
   * - fs_hot_high (1.32 V, 125 C)
     - 0
     - 1.535
     - 2.224
   * - sf_low (1.08 V, 27 C)
     - 0
     - 3.208
     - 3.800
   * - fs_low (1.08 V, 27 C)
     - 0
     - 2.157
     - 2.224

The slowest search, 3.889 ns, is at ss with the bcs cap corner, 1.08 V, -40 C, 0.57 ns slower
than ss with its own wcs corner at the same point. Its cause was not studied.
