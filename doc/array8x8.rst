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

The compile also writes the array's LEF abstract (lef/carom_8x8.lef) and a behavioural Verilog
model (verilog/carom_8x8.v), both committed with their generator (section 9).

The drawing is 253.5 um by 108.8 um, 27 571 um2 or 431 um2 a bit (signoff run of commit a3cb5a3,
figure carom_8x8.area_um2; 27 698 um2 before carom_ctrl's EVAL hold became a long-channel inverter). The stretch row area_per_bit (2560 um2) is missed by more than ten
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
     - high while word n matches, from the search time until RST rises. The search time and the
       stated cycle hold with 5 fF on MATCH (the array bench's load); a heavier load lengthens the
       search time.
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

A search takes one CLK period. KEY and MASK are taken as CLK rises, and the KEY and MASK latches
open again only after RST has risen, so a key launched from CLK falling, while LAT is still high,
never reaches the lines of the search in progress (review F1). MATCH rises within the search time
after CLK rises and holds until RST rises after CLK falls, so a consumer samples it on the falling
CLK edge.

Every compile states its array's cycle (README, section 3): the least CLK high, the least CLK low
and the KEY and MASK hold, each the worst of four ctrl runs on the extracted carom_ctrl and the
slowest line's driver (ss and sf, 1.08 V, -40 C and 125 C) rounded up to 0.1 ns. The least CLK
high is at least the first 0.1 ns step above the search time (section 10), so that MATCH is valid
when CLK falls. The compiler refuses a ROM whose cycle passes 5 ns high (the specification's search time) or
10 ns low. The cycle and hold were found with 50 ps edges on CLK, KEY and MASK, measured between
50 % points. Slow edges on CLK and KEY together fail at ss, 1.08 V, -40 C, because the column
latches take the next key. CLK idles low. CLK high was run up to 44.2 ns (the array bench's long
search, pattern row of the clean-clone CI of 1054b4f, doc/ci.rst section 12). SUM floats while CLK
is high, so a CLK high of some microseconds loses matches at ff, 125 C. The slow-edge and long-CLK
cases were run once outside CI, on the extracted carom_8x8 with 2 ns edges and on the extracted
carom_word8 with CLK high of 10 us, and are recorded in issue 34 of the project's tracker.

The stated cycle of rom8x8 is given in the following table (build/views/compile/rom8x8.toml, kept in
data/wiring/rom8x8.json).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Stated
     - Set by, at its worst point
   * - CLK high
     - 4.4 ns
     - CLK to the slowest line within 1 % (2.477 ns, ss, 125 C), the sizing's SUM-to-MID delay
       (1.609 ns) and 0.3 ns for the latch; the delay chain passes PHI's rise 2.838 ns after CLK
       there
   * - CLK low
     - 4.3 ns
     - KEN open until the column latch holds its new MASK: 4.657 ns from CLK falling, less the
       0.370 ns from CLK rising to KEN at 50 % (ss, 125 C); EVAL's rule asks 3.4 ns there
   * - KEY and MASK hold after CLK rising
     - 1.0 ns
     - CLK to KEN at 10 % (0.482 ns, ss, 125 C) and 0.5 ns for KEN's spread along the driver row
   * - MATCH hold after CLK falling, to 90 % of VDD
     - 1.36 ns least
     - ff, 1.32 V, -40 C (t_match_hold_ns, signoff run of 4b1eba9)

The period is 8.7 ns. The array bench, the ctrl bench and the Verilog model run at this cycle. The
earlier bench cycle of 5 ns high and 5 ns low left KEN open long enough for rom8x8, but not for the
heavier arrays of section 11: the least CLK low grows with the phases' loads, because RST rises
only after PHI has fallen and the delay chain has run, and KEN opens only after RST.

A hold of 0.5 ns was first stated. On the drives of the estimated wire (commit 079bd19, KEN at
drive 2) the array bench then gave 84 and 48 wrong outputs at ss, 1.08 V, -40 C and 27 C. At -40 C
every one was a match missed because the latches took the complemented key. The KEN line crosses
the eight column drivers and the channel, and in that extracted array it fell to 50 % 0.45 ns and
to 10 % 0.87 ns after CLK, against 0.34 ns to 50 % on the ctrl bench's lumped load. The stated hold
therefore adds 0.5 ns to KEN's fall on the ctrl bench. In the present array KEN reaches 50 %
0.36 ns and 10 % 0.47 ns after CLK at ss, 1.08 V, -40 C and 27 C (the array deck with KEN probed, run
once outside CI on 569fd22).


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
   * - 20, energy search
     - 00011000, nothing masked
     - every word D_H = 4, no match

Every D_H = 1 of a word in searches 1 to 16 follows a match of that word, every stored bit is the
one mismatch of some search, every x is searched both ways, and words 1 to 6 each sit at D_H = 1
between two matching neighbours (tests/test_array_bench.py). Each key arrives 50 ps after the CLK
fall before its search (review F1) and is complemented, mask included, 1.0 ns after CLK rises
(review case 3), so that a latch that took its key late makes every match a mismatch.

rom8x8 admits no all-mismatch search: odd words are the complements of even words, so a key that
mismatches every cared bit of one group matches the other. The energy search is therefore the key
that leaves every word the most mismatching bits at once (the least D_H over the words, then their
sum, at its greatest, over every key), which for rom8x8 is D_H = 4 in every word. A ROM whose
columns each store one value gets its true all-mismatch search, and the deck names the choice and
its reason in a comment.

The post script reads the waveforms that ngspice writes (array.dat). A search runs from its CLK
rise to the next. A wrong output is counted, once for each word and search, where MATCH leaves
10 % of VDD of the model's value between LAT falling and RST reaching 10 % of VDD, or where the
MATCH of a D_H >= 1 word passes VDD/2 anywhere in the search. The search time is CLK at 50 % to
MATCH at 90 % for the slowest matching word of any search. A match that never reaches 90 % is
timed to the end of its search, which the row refuses. The post script also prints the largest
SUM-to-SUM capacitance of the extracted netlist, the least MATCH hold after CLK falls, and the
energy of the energy search. That energy is VDD times the charge that the supply and each ideal
input (CLK, every KEY and MASK) deliver while sourcing, from the search's CLK rise to the next,
over the number of words. A source's current is integrated only where it delivers charge, a step
that changes sign being split at its zero, so that a KEY line's falling edge never gives back what
its rising edge drew (review E1). The supply powers the drivers and carom_ctrl, so the lines'
and phases' charge is in its share. The deck steps at most 100 ps, which moved the
search time by 0.014 ns from a 10 ps step at tt, 1.08 V, 27 C and ran 5.4 times faster (two runs of
the array deck on the extracted array of 079bd19, outside CI).


6 Figures
=========

``signoff run signoff/carom.toml`` on commit a3cb5a3, with the array on its stated cycle of 4.4 ns
high and 4.3 ns low, gave no wrong output at any of its 30 points (tt, ss, ff, sf and fs at 1.08 V
and 1.32 V and -40, 27 and 125 C) (without mismatch; at sf and fs the fixed trip's margins are a
fraction of the trip sigma, doc/word8.rst, section 5), and pattern_quick (tt, 1.08 V, 27 C) gave
none. On the earlier cycle of 5 ns high and low, the runs of 1ca1b3d and 4b1eba9 gave the same
counts and search times within 0.015 ns. The search times in ns are given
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
     - 2.520
     - 2.363
     - 2.330
     - 1.515
     - 1.527
     - 1.625
   * - ss
     - 3.333
     - 3.059
     - 2.909
     - 1.775
     - 1.802
     - 1.903
   * - ff
     - 1.986
     - 1.898
     - 1.975
     - 1.258
     - 1.299
     - 1.459
   * - sf
     - 3.806
     - 3.213
     - 3.395
     - 1.854
     - 1.796
     - 2.070
   * - fs
     - 2.233
     - 2.163
     - 2.153
     - 1.395
     - 1.431
     - 1.530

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


9 Energy, standby current and minimum supply
============================================

The energy, standby and minimum-supply figures are given in the following table, each from the
signoff run of commit a3cb5a3 (``signoff run signoff/carom.toml``, eight cores), beside the hand
count that a test holds it to.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Value
     - Limit
     - Point
     - Hand count
   * - energy a word, energy search (energy)
     - 0.4650 pJ
     - 1 pJ
     - tt, 1.2 V, 27 C
     - 0.4733 pJ
   * - standby current a word (leakage)
     - 1.534 nA
     - 20 nA
     - tt, 1.2 V, 27 C
     - 0.84 nA (6.74 nA for the array)
   * - lowest supply with no wrong output, carom_word8 (vmin, stretch)
     - 0.778 V, 0.877 V, 0.680 V
     - none
     - tt, ss, ff at 27 C
     - none
   * - the same at the project's skewed corners
     - 0.933 V (sf), 0.708 V (fs)
     - none
     - 27 C
     - none

On 4b1eba9's earlier cycle, of the energy search's 3126 fC the supply delivered 2950 fC, CLK 70 fC
and the sixteen KEY and MASK inputs 106 fC (0.4689 pJ a word). tests/test_array_hand.py counts
the charge of one cycle by part: the nine lines that rise (each plate at the unit capacitor of
sizing/m8.toml and each line's extracted wire from data/wiring/rom8x8.json) 808 fC, the seven phase
lines (the oxide capacitance of every gate on them and their extracted wire) 1365 fC, and every
inner net of the drivers and carom_ctrl once at its gates' oxide capacitance 982 fC (a3cb5a3). Oxide capacitance over the full swing bounds the gate
charge from above, while junctions, crowbar current and the inputs are left out, and the two
nearly cancel: the test holds the simulated energy between 0.7 and 1.4 times the count, so that a
factor of 2 either way fails it.

The standby bench (benches/standby.sp, post script benches/standby_post.py) runs the array bench's
lead-in search, then holds CLK low and every input at that search's level for 2 us. The supply
current is averaged from 1.6 to 1.8 us and from 1.8 to 2.0 us, and the post script refuses a
current that moves by more than 2 % between the two, then prints the later one over the number
of words. The deck uses Gear integration, because the trapezoidal rule made the supply current
ring by about 30 uA from step to step once the steps grew to 10 ns, and it writes every node at
the end. tests/test_array_hand.py takes those nodes, counts the devices that are off (gate within
0.15 V of the lower of source and drain) with more than VDD/2 across them, 186 of the 662, and
multiplies each by the drain current of one device of its size, off at 1.2 V, tt, 27 C, from an
ngspice run of the kit's model. That gives 6.74 nA against 12.27 nA simulated (a3cb5a3). The test holds the
two within a factor of 3; the gate and junction leakage of the on devices make up most of the
rest. Outside the row's point, ``signoff sim signoff/carom.toml standby --at temp=-40,125`` on
the views of 4b1eba9 gave 0.556 nA a word at -40 C and 44.6 nA at 125 C (tt, 1.2 V), so a block
that idles hot leaks more than twice the row's limit. The same bench on a compile of
tests/cases/rom16x8_mixed.rom gave 0.455, 1.183 and 32.6 nA a word at -40, 27 and 125 C, and
every run settled within 0.4 % between its two windows.

The vmin bench (benches/vmin.sp, post script benches/vmin_post.py) runs the word bench's searches on
the extracted carom_word8, first at the corner's supply, then six more times by ``alterparam`` and
``reset`` in the same ngspice run, bisecting VDD between 0.3 V and the lowest supply that has
passed. Each pass counts wrong outputs by the rules of word_post.py, a lost hold included, on
v(MATCH) taken after ``linearize``, and echoes its supply and count. The post script prints the
lowest passing supply only from a table that flips once from pass to fail: one that never passes,
never fails, or passes below a failing supply is refused. The bisection's step is 14.1 mV. At ss,
1.08 V is 0.20 V above the lowest passing supply, at sf 0.15 V. The same deck written for
carom_word4 and carom_word16 (tests/cases/word4.rom and word16.rom) and run at ss, 1.08 V, -40 C
(``signoff sim`` on a scratch configuration of those words, outside CI) gave 0.922 V and 0.958 V.


10 LEF and Verilog
==================

``isearchsizer compile`` writes lef/carom_8x8.lef from the array's GDS. It is a CLASS BLOCK of
253.47 um by 108.775 um with ORIGIN 1.8 0, because the VSS drop lies left of the driver row's
origin. Each port's PIN holds the labelled pin shape on its metal (CLK, KEY and MASK on Metal4 at
the bottom edge, MATCH on Metal2 at the right edge, VDD on Metal3 and VSS on Metal1), and an OBS on
each of Metal1 to TopMetal1 covers every other piece of metal, so that a router reaches the pins
only from outside the drawn wire. signoff's lef check passes it (signoff runs of 4b1eba9 and a3cb5a3), and
tests/test_tiler.py passes the LEFs of rom16x8_mixed.rom and rom3x4.rom through the same check.

verilog/carom_8x8.v is a behavioural model of the array, with the ports of the LEF and VDD and
VSS under USE_POWER_PINS. Its timing parameters are the compile's stated cycle of rom8x8 (section
12) and its search time, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Behaviour
   * - T_SEARCH
     - 4.171 ns
     - MATCH of each matching word rises this long after CLK rises, while CLK is still high. This is
       the compile's search time (search_ns of build/views/compile/rom8x8.toml): the slowest line at
       its worst ctrl point (2.452 ns, ss, 125 C, data/wiring/rom8x8.json), the sizing's SUM-to-MID
       delay (1.419 ns, sizing/m8.toml) and 0.3 ns for the latch. The array bench's worst search time is 3.831 ns
       (section 12). The search time and the stated cycle hold with 5 fF on MATCH (the array
       bench's load); a heavier load lengthens the search time.
   * - T_HIGH
     - 4.2 ns
     - the stated least CLK high, here the first 0.1 ns step above T_SEARCH; a CLK that falls
       sooner makes every MATCH of that search x
   * - T_LOW
     - 4.3 ns
     - a CLK low shorter than this makes every MATCH of the next search x
   * - T_HOLD
     - 1.0 ns
     - KEY and MASK are taken at CLK rising; a change within the hold makes every MATCH of that
       search x
   * - T_CLEAR
     - 0.5 ns
     - MATCH clears this long after CLK falls, under the least hold of 1.36 ns (section 3)

Because T_SEARCH lies under T_HIGH, MATCH is valid before CLK falls on the stated cycle, and a flop
on CLK falling takes it. tests/test_verilog.py runs the array bench's search list, with its timing
and with CLK driven from a process of its own, under Icarus Verilog. It runs the generated model of
rom8x8, rom3x4 and rom16x8_mixed on each one's kept cycle, that of rom16x16_dontcare on rom8x8's
cycle, and the shipped verilog/carom_8x8.v. Every MATCH is compared with rom.py before the search
time, between the search time and the CLK fall, after CLK falls and before the next search, as is
the value that a flop on CLK falling took. The test also plants a key moved inside the hold, a CLK
low shorter than stated and CLK highs shorter than stated, one ending before T_SEARCH and one 1 ps
short of T_HIGH, and it fails when ``iverilog`` is not on PATH.


11 Other shapes
===============

rom8x8 is the array that CI signs off. Three other ROMs were compiled and run outside CI on commit
7d2c923, each array bench on its own stated cycle and its own extracted array, with the ctrl bench
on its phase loads at the 20 points of rows ctrl_order_violations and ctrl_order_extremes (``signoff
sim`` on a scratch configuration of each compile's cells). tests/cases/rom16x16.rom holds 16 words of
16 bits, the widest width that has a committed sizing, with a don't-care in every other word. The
stated cycles are given in the following table.

.. list-table::
   :header-rows: 1

   * - ROM
     - CLK high
     - CLK low
     - Hold
     - Ctrl violations (20 points)
   * - rom3x4 (3 words of 4 bits)
     - 4.2 ns
     - 4.2 ns
     - 1.1 ns
     - 0
   * - rom16x8_mixed (16 words of 8 bits)
     - 4.7 ns
     - 6.2 ns
     - 1.0 ns
     - 0
   * - rom16x16 (16 words of 16 bits)
     - 4.8 ns
     - 6.3 ns
     - 1.1 ns
     - 0

The CLK low of the two 16-word arrays passes the 5 ns of the earlier bench cycle, because their
heavier PHI and delay chain raise RST later after CLK falls. rom16x8_mixed's CLK high was raised
one step by the check at the stated cycle: clocked 4.6 ns high, its delay chain passed PHI's rise
33.5 ps after CLK fell at ss, 1.08 V, 125 C. The array benches gave the figures in the following
table.

.. list-table::
   :header-rows: 1

   * - ROM
     - Point
     - Wrong outputs
     - Search time
     - MATCH hold after CLK falls
   * - rom3x4
     - ss, 1.08 V, -40 C
     - 0
     - 2.720 ns
     - 2.772 ns
   * - rom3x4
     - sf, 1.08 V, -40 C
     - 0
     - 2.278 ns
     - 2.265 ns
   * - rom3x4
     - ff, 1.32 V, 125 C
     - 0
     - 1.096 ns
     - 1.668 ns
   * - rom16x8_mixed
     - ss, 1.08 V, -40 C
     - 0
     - 3.365 ns
     - 4.167 ns
   * - rom16x8_mixed
     - sf, 1.08 V, -40 C
     - 0
     - 3.852 ns
     - 3.504 ns
   * - rom16x8_mixed
     - ff, 1.32 V, 125 C
     - 0
     - 1.460 ns
     - 2.970 ns
   * - rom16x16
     - ss, 1.08 V, -40 C
     - 0
     - 4.049 ns
     - 4.322 ns
   * - rom16x16
     - sf, 1.08 V, -40 C
     - 289 (every match missed)
     - none
     - none
   * - rom16x16
     - ff, 1.32 V, 125 C
     - 0
     - 1.834 ns
     - 3.024 ns

The two ss and sf runs of rom16x16 were stopped by ``signoff sim`` after about ten minutes without
output, for a reason that was not found, and were run again in ngspice on the same run decks and
extracted netlists (13 minutes each, outside signoff; the figures are array_post.py's on their
waveforms). At sf, 1.08 V, -40 C every matching 16-bit word misses its match: the first search's
matching word has SUM at 0.545 V as LAT falls, 5 mV over VDD/2, while the fixed trip sits some
30 mV higher at sf (plan, section 2.4). The keys were taken, so this is not the cycle's fault but
the 16-bit fixed-trip word's, whose match-side margin the extracted carom_word16 also gives
negative at sf, 1.2 V. Since the sizer judges the skewed corners (doc/sizer.rst, section 6), the
fixed trip no longer serves 16 bits at 1.08 V (-14.5 mV at fs/wcs) and ``isearchsizer compile``
refuses 16-bit ROMs, so the miss of signoff/pending row sizer:sizing:m16_sf is closed by refusal;
the figures above were made on the sizing of a3cb5a3.

12 The word resized for the skewed corners
==========================================

Sections 3 to 11 give the figures of commit a3cb5a3 and its shapes, except the Verilog model's
parameters in section 10, which are those of the present compile. Since the sizer judges the
skewed corners with each cap corner (doc/sizer.rst, section 6), carom_word8 has a unit of 2.895 um
(C_1 13.03 fF, C_R 76.59 fF) in place of 1.94 um. Its lines are heavier, and under the drive
table's share of doc/drivers.rst, section 2, the compile gives drive 2 to BLB1, BLB2, BL3, BL4, BLB4, BL5, BLB5, BL6, BLB6, BL7, BLB7 (from
86.0 fF up) and drive 1 to the others. The
compile of tests/cases/rom8x8.rom now states CLK high 4.2 ns, low 4.3 ns and hold 1 ns (period
8.5 ns; the slowest line BLB0, 82.8 fF at drive 1, 0.936 ns by the table; the slowest phase RST,
78.4 fF at drive 2). ``signoff run signoff/carom.toml`` on six cores of the working tree before
commit 856e6ea (the same drawing) gave: pattern 0 wrong outputs at all 30 points without mismatch; search time
3.831 ns at worst (sf, 1.08 V, -40 C) and 1.204 ns at best; energy 0.5013 pJ a word; leakage
1.685 nA a word; vmin 0.778 V (tt), 0.891 V (ss), 0.680 V (ff), 0.947 V (sf) and 0.722 V (fs);
drivers 0.929 ns at worst (ss, 1.08 V, -40 C, XL); ctrl orderings 0 at 25 points; carom_word8
941.19 um2 and carom_8x8 28 181 um2 (440 um2 a bit). The clean clone's CI run of 856e6ea is
recorded in doc/ci.rst, section 9.

Of the shapes of section 11, rom3x4 draws the same array as before (its 4-bit word kept its sizing,
and its kept wire record keeps its key), so its figures stand. rom16x16 is refused. rom16x8_mixed,
16 words of the widest width that the sizer now serves, was compiled again on the resized word and
run outside CI on the drawing of commit 102389d (``isearchsizer compile`` into a scratch folder,
its array and ctrl benches by ``python -m isearchsizer.benches``, and ``signoff sim`` on a scratch
configuration of its cells, as in section 11). Its compile states CLK high 4.1 ns, low 4.4 ns and
hold 1 ns (the slowest line XL, 786.5 fF at drive 12; the slowest phase PHI, 162.5 fF at drive 6).
The ctrl bench gave 0 order violations at its 20 points (sf, fs, ss, ff and tt at 1.08 and 1.32 V,
-40 and 125 C), the least margin 0.053 ns (KEN takes MASK). The array bench gave the figures in the
following table.

.. list-table::
   :header-rows: 1

   * - Point
     - Wrong outputs
     - Search time
     - MATCH hold after CLK falls
   * - ss, 1.08 V, -40 C
     - 0
     - 3.541 ns
     - 2.970 ns
   * - sf, 1.08 V, -40 C
     - 0
     - 3.893 ns
     - 2.427 ns
   * - ff, 1.32 V, 125 C
     - 0
     - 1.408 ns
     - 1.778 ns
