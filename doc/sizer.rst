==========================================
isearchsizer: sizer of the fixed-trip word
==========================================

1 Design
========

The sizer picks the unit cap_cmim C_1, the clocked neuron inverter (Wn, Wp, L) and the drawn C_R
of an m-bit word so that the worst margin over the corners, divided by the trip sigma at the
Monte Carlo corner, meets a target, at the least word area. It is run as

    isearchsizer size --bits M --vdd V --target T

and writes sizing/m{M}.toml (read by the netlister and the layout generators) and
sizing/m{M}_report.txt. ``make sizing`` sizes m = 4, 8 and 16 at 1.08 V with target 4 and
records m = 32, which is infeasible. ``make sizing`` also sizes the autozeroed 8-bit word
(section 7).

1.1 Charge balance
------------------

SUM is reset to 0 V while every plate is at its reset level. At the decision each capacitance
C_k on SUM has moved its far plate by a swing s_k, and SUM settles where the charge it held in
reset is restored (isearchsizer/detector.py):

    sum_k C_k (phi_F - s_k) + Q_g(phi_F) - Q_g(0) + Q_sw(phi_F) - Q_sw(0)
        + C_M (phi_F - MID(phi_F) + VDD) + Q_inj = 0

The couplings C_k are the bit capacitors (swing VDD for a matching or masked bit and for a
don't-care on XL, 0 for a mismatching bit), the drawn C_R and the wiring to quiet nets (swing 0),
the wiring to each bit's own plate line (the plate's swing), and the wiring to RST (-VDD), LAT
(+VDD) and LATB (-VDD). Q_g(V) is the charge drawn by the enabled inverter's input with MID on its
transfer curve, Q_sw(V) that of the open reset switch, C_M the wiring from SUM to MID, and Q_inj
the charge that the reset switch takes from SUM as it opens. phi_F is the root of this balance
(scipy brentq over the tables' range). It reduces to equation (4) of the plan, and with ideal
parts to equations (1) and (2). The margin is derived from phi_F(0) and phi_F(1) as
min(phi_F(0) - V_trip, V_trip - max phi_F(1)). With ideal parts and V_trip = VDD/2 it equals
VDD / (2 (2m - 1)) for m = 4, 8, 16 and 32 at 1.08 V and 1.32 V (tests/test_detector.py).

Each MIM corner scales the area term of every C_i and of C_R by 0.9 (bcs) or 1.1 (wcs), while the
fringe term (0.04 fF/um), the gate, the switch and the wiring stay put, as in the kit's
capacitors_mod.lib. The divider ratio therefore moves with the cap corner, and the sizer solves
the balance at each point instead of budgeting that shift (design review R2).

1.2 Search
----------

The margin is taken at every pair of MOS and cap corners in the following table, at each
characterised supply from V up to 1.32 V, and at -40, 27 and 125 C, each with the trip of the
inverter there (data/trip.csv).

.. list-table::
   :header-rows: 1

   * - MOS corner
     - Cap corner
     - Kind
   * - tt
     - typ
     - paired
   * - ss
     - wcs
     - paired
   * - ff
     - bcs
     - paired
   * - ss
     - bcs
     - crossing
   * - ff
     - wcs
     - crossing
   * - sf, fs
     - typ
     - reported only, not sized for (section 6)

For each inverter of the charge table (Wn 1 to 32 um, L 0.13 to 0.5 um, Wp/Wn near the ratio
that centres the trip at each length) the sizer scans square unit sides on the 5 nm grid from the
kit's least cap_cmim (1.145 um, from MIM.a and MIM.f) up to the side whose cap_cmim holds 50 fF at
typ. For each side it finds the C_R width that maximises the worst margin over all points. The
charge balance is monotonic in C_R, so every point gives an upper bound on C_R for phi_F(0) to
clear its trip by a margin M and a lower bound for phi_F(1) to stay under it. The largest M for
which the bounds still overlap is the worst margin, and the overlap is the C_R. The width is then
put on the grid, held to at least the kit's least cap_cmim, and the margins are recomputed by the
charge balance. Gate, switch and wiring terms thereby come off the drawn C_R, which is smaller than
(m - 1) C_1 in every sizing below.

sigma is the trip sigma of the fit of section 3 at the Monte Carlo corner (ss, V, 27 C), combined
with the spread of phi_F from cap_cmim mismatch (1 % over the square root of the area in um2,
capacitors_mod_mismatch.lib). A design meets the target when the worst margin over sigma is at
least the target, taken inclusively. The least side that meets it is found for each inverter and
the design of least estimated area is kept. Equal areas go to the smaller inverter, then to the
smaller C_1. A design must also have a SUM-to-MID delay within 2.0 ns at every ss point, read from
data/delay.csv at the match-side overdrive with 10 fF on MID. A width that no design within the
bounds (C_1 <= 50 fF, W L <= 40 um2) serves is reported as infeasible with its binding reason, and
the sizer exits with status 1 and writes its best sizing marked infeasible (section 4). It never
changes m, VDD or the target.

The area estimate follows the generators' floorplan (bit cell pitch of isearchsizer/layout/bitcell.py,
detector rows, the latch generator's width, the TopMetal1 rails and their tie column). For carom_word8 it gives 637 um2
(sizing/m8_report.txt, ``make sizing``) against the 753.55 um2 that
``signoff run signoff/carom.toml`` reports for the drawn word.

2 Characterisation tables
=========================

``make characterise`` (isearchsizer/characterise.py) writes the tables in the following table.
Each run is one ngspice process with one thread, started through spicelib in its own folder under
build/characterise/, in a pool of JOBS runs (4 by default). Mismatch runs use fixed seeds
(.options seed). The whole set took 730 s with ``--jobs 6`` on this machine. Every MOS is written
with pre_layout=0, as extraction writes the drawn devices. That shortens the kit's overlap and
charge lengths. In a one-off run of the charge deck at tt, 1.2 V, 27 C, whose folder was not kept,
it lowered Q_g(0.6 V) of the 1 / 2.5 / 0.18 um inverter from 5.71 fC (pre_layout=1, the
schematic default) to 4.18 fC. With tables taken at pre_layout=1, the balance of
``study/equation_one.py`` had put phi_F of the extracted word about 14 mV below ngspice at tt.

The gate charge, switch and delay tables write the clocked inverter as extraction writes the drawn
word: one device a finger (the kit's PCell fingers of at most 2 um), each with the junction
areas and perimeters that the extraction gives it (an end strip of 0.34 um is one finger's, an
inner strip of 0.38 um is shared and each finger takes half), never as one device with ng
(isearchsizer/devices.py, ``finger_lines``). Fingers with equal junctions are written once with
the kit device's multiplier m, which the kit passes to the model as mult; in ngspice that gave the
same charge to seven digits as the fingers written one by one (study/finger_charge.sp, third
inverter). tests/test_finger_lines.py compares the charge deck's devices of sizing/m4, m8 and m16
(count with m, W, L and both junctions) with the extracted carom_word4, 8 and 16 of the signoff
run. A table over sizes was kept, rather than a run of each candidate's own extracted detector in
each settling pass, because the sizer searches every size of the table at every pass and the
tables run once (about 15 minutes with ``--jobs 6``), while a pass's extraction already gives
SUM's wiring.

Three tables keep one device a type with ng: the trip table (data/trip.csv), whose DC trip
matched the extracted words' ramp crossings within 0.4 mV at every width and corner (section 5)
and whose 45 decks of 390 inverters, written a finger a device, ran over 8 minutes each on one
thread before they were stopped; the mismatch table (data/sigma.csv), because the kit draws the
width and length mismatch once for each instance, so fingers grouped with m would share one
draw where the extracted word's fingers draw their own; and the autozeroed detector's tables of
section 7.2, which were not characterised again here. ``Inverter.ng_lines`` writes them.

.. list-table::
   :header-rows: 1

   * - Table
     - Contents
     - Conditions
   * - data/trip.csv
     - DC trip of the clocked inverter (MID at VDD/2, clock pair 4x at 0.13 um) for Wn 1, 2, 4, 8,
       16, 32 um, L 0.13, 0.18, 0.25, 0.35, 0.5 um and Wp/Wn 1 to 8 (390 sizes)
     - tt, ss, ff, sf, fs x 1.08, 1.2, 1.32 V x -40, 27, 125 C
   * - data/charge.csv
     - Q_g(V) and MID(V) of the enabled inverter on a 90 ns ramp of SUM, at 0 and from 0.25 to
       0.8 VDD (0.01 VDD steps from 0.3 to 0.7 VDD), for the 114 sizes whose Wp/Wn lies within
       1.35 of the centring ratio
     - as trip.csv
   * - data/switch.csv
     - Q_sw(V) of the 0.3 / 0.13 um reset switch held off, and Q_inj of the switch opening onto
       200 fF with a 100 ps RST edge
     - as trip.csv
   * - data/delay.csv
     - SUM step (100 ps) to MID at VDD/2, at 5, 10, 20 and 40 mV over the trip and 5 and 10 fF
       on MID, for the charge table's sizes
     - ss x 1.08, 1.2, 1.32 V x -40, 27, 125 C
   * - data/sigma.csv, data/sigma_samples.csv
     - trip of 100 mismatch samples (mos_ss_mismatch) at Wn 1, 2, 4, 8, 16 um for each length at
       its centring ratio, their sigma and the fit of section 3
     - ss, 1.08, 1.2, 1.32 V, 27 C

The ratios that centre the trip at tt, 1.2 V, 27 C (printed by ``make characterise``) are 1.63, 3.23, 4.64, 5.61 and 6.33 for L of
0.13, 0.18, 0.25, 0.35 and 0.5 um. SUM's wiring is not a table: each sizing takes it from its own
candidate word's extraction (section 2.1).

2.1 Wiring from the candidate word's own extraction
---------------------------------------------------

``isearchsizer size`` runs the settling loop of isearchsizer/settle.py (architecture section 4 step 3,
design review S1), which sits above the sizer and the layout generators. Pass 1 solves with ideal
parts (no wiring). Each later pass draws the word that the pass before it chose, as the candidate
word 1010...1x (1 and 0 in turn, bit 0 a don't-care, so that every bit cell kind is drawn), with
the TopMetal1 VSS rails that the array puts on both sides (architecture section 5.1, review F4). It
writes the cells' netlists and GDS under build/sizing/{m|az}{M}/pass{N}/, runs
``signoff extract`` on a configuration written there, and groups SUM's extracted capacitors by how
their far net moves from reset to the decision (isearchsizer/wiring.py): the bits' own plate lines
and XL, MID, RST, LAT, LATB, and for the autozeroed word RSTB, REF and the other bitline of each
bit, which falls in a match; every other net (VSS with its rails, VDD, EVAL, the inverter's inner
nodes) is still. The sizer then solves again on those groups. Within one pass the still wiring is
stretched with the word's length as a trial side changes the bit cells' pitch, since the rails and
SUM's strip run the whole word. The loop ends when two passes draw the same word, so the final
sizing rests on the extraction of its own drawing, where the stretch is 1. A pass that draws again
what the pass two before it drew has met a cycle of two drawings one grid step apart; the passes
after it try no side under the larger of the two, which meets the target on its own wiring. A
sizing that does not settle within 8 passes is refused with its passes (exit status 3) and no
sizing file is written. The [extraction] table of each sizing file names the netlist, the
candidate word, the passes, every group, the unit side and the word's length beyond its bit
cells, and the report lists each pass. tests/test_settle.py solves each committed sizing again
from the extraction that it records and gets the same drawing.

The rails add about 2.1 fF on SUM to VSS at m = 8 (7.61 fF of still wiring against 5.47 fF on the
word drawn without them, ``signoff extract`` of both), which lowers the step and is why every
fixed-trip sizing grew its unit side.

3 Trip sigma
============

The trip sigma is fitted to sigma = A / sqrt(W L) + B for each gate length, W L being the input
nMOS's gate area, because at L = 0.13 um the kit's length mismatch (2 nm) keeps sigma up at large
widths. In the first sigma run of ``make characterise``, whose fit was one over all lengths, that
fit missed the widest 0.13 um point by 28 %. The points and fits
at ss, 1.08 V, 27 C are listed in the following table (data/sigma.csv, ``make characterise``).

.. list-table::
   :header-rows: 1

   * - L (um)
     - Wp/Wn
     - sigma at Wn 1 / 2 / 4 / 8 / 16 um (mV)
     - A (mV um)
     - B (mV)
     - rms residual (mV)
   * - 0.13
     - 1.75
     - 6.56 / 4.29 / 2.85 / 2.27 / 1.79
     - 2.304
     - -0.040
     - 0.215
   * - 0.18
     - 3
     - 4.58 / 3.44 / 2.13 / 1.53 / 1.48
     - 1.888
     - 0.130
     - 0.182
   * - 0.25
     - 5
     - 3.51 / 2.71 / 2.10 / 1.29 / 0.94
     - 1.728
     - 0.167
     - 0.128
   * - 0.35
     - 6
     - 2.79 / 1.93 / 1.61 / 1.01 / 0.71
     - 1.606
     - 0.084
     - 0.087
   * - 0.5
     - 6
     - 2.46 / 1.81 / 1.33 / 0.86 / 0.65
     - 1.726
     - 0.049
     - 0.041

With 100 samples a sigma is known to about 7 %. The fit is held against a Pelgrom estimate from
the kit's A_VT (3.9 mV um nMOS, 2.2 mV um pMOS, each threshold weighted one half near the trip) at
4 / 7 / 0.13 um and 4 / 24 / 0.5 um, and Q_g(0.36 V) of the 4 / 24 / 0.5 um inverter against the
oxide capacitance over the kit's charge length (tests/test_hand.py).

4 Sizes and predicted margins
=============================

``make sizing`` and ``isearchsizer size --bits 32 --vdd 1.08 --target 4`` gave the sizes in the
following table at 1.08 V with target 4 (sizing/m{M}_report.txt lists every point and every pass of
the settling loop). The table is of the sizings before the tables were taken as drawn and the
skewed corners were judged; section 6 lists the committed m = 4, 8, 16 and 32 since then.

.. list-table::
   :header-rows: 1

   * - m
     - C_1
     - drawn C_R ((m - 1) C_1)
     - Wn / Wp / L (um)
     - worst margin
     - sigma
     - margin/sigma
     - SUM to MID
     - area estimate
   * - 4
     - 1.625 um, 4.22 fF
     - 3.01 fF, the kit's least (12.66 fF)
     - 1 / 1.5 / 0.13
     - 26.37 mV, ff/bcs, 1.08 V, -40 C
     - 6.43 mV
     - 4.10
     - 1.93 ns
     - 383 um2
   * - 8
     - 1.94 um, 5.96 fF
     - 27.51 fF (41.69 fF)
     - 1 / 2.5 / 0.18
     - 18.51 mV, ff/bcs, 1.08 V, 125 C
     - 4.62 mV
     - 4.01
     - 1.61 ns
     - 637 um2
   * - 16
     - 3.41 um, 17.99 fF
     - 240.80 fF (269.82 fF)
     - 4 / 10 / 0.18
     - 9.49 mV, ff/bcs, 1.08 V, 125 C
     - 2.37 mV
     - 4.01
     - 0.83 ns
     - 1854 um2
   * - 32
     - infeasible, best 5.72 um, 49.99 fF
     - 1474.82 fF (1549.78 fF)
     - best 16 / 40 / 0.18
     - 2.90 mV, ss/bcs, 1.2 V, -40 C
     - 1.25 mV
     - 2.33
     -
     -

The passes that each sizing took are 4 (m = 4), 5 (m = 8), 4 (m = 16), 4 (m = 32) and 4 (az8).
With the loop, ``isearchsizer size --bits M --vdd 1.08 --target 4 --out DIR`` (DIR a scratch
folder, not kept) settled m = 20 (5 passes), 22 (7 passes, after a cycle of two sides 5 nm apart),
23 (6 passes) and 24 (6 passes, margin/sigma 4.01), and found m = 25 and 26 infeasible. The widest
word served at 1.08 V with target 4 is therefore m = 24. The sizer alone with ideal parts serves
up to m = 27 (tests/test_sizer.py); the extracted wiring narrows it. From m = 25 up the bound
that binds is C_1 <= 50 fF: a larger inverter lowers sigma but adds gate charge, which a capped C_1
cannot dilute. The W L <= 40 um2 bound does not bind, and the charge table stops at 16 um2 (Wn 32 um
at 0.5 um). The m = 4 word wants less C_R than the kit's least cap_cmim and carries it at that
minimum.

An infeasible width (section 4 step 5 of the plan, review F3) still gets its best sizing, the
highest margin/sigma found within the bounds, settled on its own extraction and written with
``status = "infeasible"`` and its reason; the sizer exits with status 1. ``isearchsizer views``
refuses such a file with the reason unless ``--bench-view`` asks for the views of the agreement
and stretch benches (tests/test_settle.py). ``make sizing`` writes sizing/m32.toml so.

5 Against ngspice
=================

The charge balance with the tables was compared with ngspice transients of detector netlists
(the netlister's carom_det with pre_layout=0, RST falling 1 ns before the plates rise, phi_F read
4 ns after) in tests/test_sizer_spice.py. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - phi_F compared
     - Largest difference
   * - bit caps of 10, 20, 30, 40 fF, and 40, 30, 20, 10 fF, on the 2 / 3.5 / 0.13 um inverter
     - D_H = 0 and each single mismatch, both orders
     - 0.12 mV
   * - sizing/m8.toml at cap typ, bcs and wcs
     - D_H = 0 and D_H = 1
     - 0.35 mV

``python study/equation_one.py`` solves the same balance with every capacitance that extraction
reports on SUM of carom_word8 and compares it with the word bench of
``signoff run signoff/carom.toml`` at 1.2 V, 27 C. The balance lies 2.6 to 2.8 mV above ngspice
for phi_F(0) and 1.0 to 1.3 mV above for phi_F(1) at tt, ss and ff, so the predicted match-side
margin is 2 to 3 mV high. The same script puts the non-MIM share of C_tot on that word at 19 %
(wiring 8.5 fF, gate 7.4 fF and switch 0.26 fF at 0.621 V, against 71.1 fF of cap_cmim). That is above the plan's 10 % guide,
because the least-area search takes the cap-corner shift into the balance rather than keeping it
small.

The margins of the extracted word at the crossings of signoff/crossings.toml
(``signoff sim signoff/crossings.toml word --corner NAME``, trip from data/trip.csv) are set
against the sizer's in doc/word8.rst, section 5. At those 16 points the sizer was 1.7 to 3.2 mV
optimistic on the match side and 0.7 to 1.5 mV pessimistic on the D_H = 1 side.

5.1 Agreement benches
---------------------

agree4, agree8 and agree16 (``make benches``, from tests/cases/word4.rom, word8.rom and
word16.rom) run the mc bench's x* ramp without samples on the extracted carom_word4, 8 and 16: a
lead-in all-mismatch, an all-match, a D_H = 1 search at the first stored bit, and the 800 ns ramp of
that bit's line from -2 VDD to 3 VDD. benches/agree_post.py reads the corner, supply and temperature
from the deck that ran, groups SUM's capacitors of the netlist that was simulated, checks that its
units and C_R are those of sizing/m{M}.toml, evaluates the sizer's balance there, and prints
margin_error_pct = 100 |predicted - simulated| / |simulated| for each side from signed margins, the
larger of the two. A zero simulated margin, a ramp without a crossing, a missing netlist, run deck
or sizing, and an unparsed line fail the run (tests/test_agree_post.py).

``signoff run signoff/carom.toml`` gave the figures in the following table at 1.2 V, 27 C. The
configuration adds the skewed corners sf and fs for the autozeroed word, and every row runs there
too.

.. list-table::
   :header-rows: 1

   * - Word
     - Corner
     - Predicted hi / lo (mV)
     - ngspice hi / lo (mV)
     - margin_error_pct
   * - carom_word4
     - tt, ss, ff
     - 59.5 / 62.2, 85.4 / 43.6, 36.4 / 80.5
     - 60.8 / 60.4, 80.1 / 48.5, 43.2 / 73.0
     - 2.9, 10.0, 15.6
   * - carom_word4
     - sf, fs
     - 32.7 / 92.5, 91.2 / 33.8
     - 40.4 / 83.7, 85.3 / 39.4
     - 19.1, 14.1
   * - carom_word8
     - tt, ss, ff
     - 34.8 / 26.7, 42.4 / 21.3, 25.1 / 34.7
     - 31.5 / 28.5, 37.9 / 24.0, 23.3 / 35.2
     - 10.4, 11.9, 7.6
   * - carom_word8
     - sf, fs
     - 10.5 / 54.6, 63.3 / 4.1
     - 9.8 / 54.4, 58.8 / 7.1
     - 7.6, 42.8
   * - carom_word16
     - tt, ss, ff
     - 19.2 / 13.3, 21.6 / 11.4, 15.4 / 16.5
     - 15.1 / 15.9, 17.4 / 14.1, 11.4 / 19.2
     - 27.3, 23.9, 35.2
   * - carom_word16
     - sf, fs
     - -5.6 / 40.3, 46.7 / -11.2
     - -9.6 / 44.0, 42.9 / -8.5
     - 42.1, 31.1

The 12-bit word of the review's failing case (design review S1) was sized with
``isearchsizer size --bits 12 --vdd 1.2 --target 4 --out DIR`` (4 passes, margin/sigma 4.01),
drawn with ``isearchsizer views`` from the one-word ROM 10x1001x01x1, and run through
``signoff run --only drc,lvs,pex`` (clean, as was a 24-bit word sized the same way, 5 passes) on a
scratch configuration, then through its mc deck with benches/agree_post.py as post
(``signoff sim CONFIG mc12 --corner C --samples 0``). It gave margin_error_pct of 13.3 % (tt),
13.8 % (ss) and 13.0 % (ff), predicted 25.8 / 17.4 mV against 22.8 / 19.1 mV at tt, where the
per-bit scaling had given 36 %, 31 % and 45 %. The scratch folder was not kept.

agreement_m8 holds at tt, ss and ff; agreement_m4 misses at ff by 0.6 points and agreement_m16
misses at every corner, and all three stay in signoff/pending with these figures (strict xfails in
tests/test_agreement.py). In a diagnostic run on the same logs (a script that was not kept) the
trip of data/trip.csv matched the ramp's crossing within 0.4 mV at every width and corner, and the
kit's cap_cmim in ngspice matched kit.py's value to five digits for the units and C_R of m = 8 and
16. The error is in phi_F: the model puts phi_F(0) 2.0 to 2.8 mV (m = 8) and 2.9 to 4.7 mV
(m = 16) over ngspice and phi_F(1) 0.8 to 3.5 mV over, and m = 4's 1.0 to 2.1 mV under. The same
balance agrees with ngspice within 0.35 mV on the netlister's detector (tests/test_sizer_spice.py),
so the offset sits in what extraction changes, and it grows with the inverter (4 / 10 um at
m = 16). study/finger_charge.sp finds the largest part of it: m = 16's inverter takes 15.85 fC from
SUM at 0.6 V written as one device a type with ng, as data/charge.csv was characterised, and
18.39 fC written as one device a finger, as extraction writes the drawn word (16 % more; junction
areas moved it by 0.01 fC). 2.5 fC on about 560 fF of C_tot is 4.5 mV, the sign and size of the
m = 16 offset. The next attempt characterises the charge, trip and delay tables with one device a
finger, as drawn, which ``make characterise`` takes about 40 minutes to run. At the skewed corners the fixed trip leaves margins of 4 to 10 mV, on
which a 3 mV offset is 40 %.

sizer_no_cgate (tests/faults/sizer_no_cgate.patch) drops the inverter's gate charge from the
balance (a flat Q_g(V)); its build ``make size-m8 OUT=sizing views`` resizes m = 8 into sizing/ and
redraws the word. In a copy of the project with the patch applied,
``signoff sim signoff/carom.toml agree8 --corner C --samples 0`` gave margin_error_pct of 197.8 %
(tt), 277.7 % (ss), 152.5 % (ff), 116.7 % (sf) and 827.7 % (fs), each from a crossing inside the
ramp and a negative match-side margin (-37.5 mV at tt). Signoff's fault check does not judge it,
because agreement_m8 also fails without the fault at fs; the fault stays in signoff/pending.

The 16-bit stretch rows (mc16, 40 samples at ss, 1.08 V on the extracted carom_word16) gave
sigma/mean of 0.133 (match side) and 0.154 (D_H = 1 side), margin/sigma of 7.5 and 6.5, in
``signoff run signoff/carom.toml``.

5.2 Second attempt: the charge as drawn
---------------------------------------

The second attempt characterised the charge, switch and delay tables with the inverter a finger a
device as drawn (section 2), resized the widths (``make sizing``: m = 8 also moved to a larger unit
for the skewed corners, section 6; m = 4 kept its sizing, whose inverter is one finger a type), and
ran ``signoff run signoff/carom.toml`` on six cores of the working tree before the commit that
holds these tables. margin_error_pct, the larger side, predicted against simulated hi / lo margins
in mV at 1.2 V:

.. list-table::
   :header-rows: 1

   * - Word
     - tt
     - ss
     - ff
     - sf
     - fs
   * - carom_word4
     - 2.9 % (59.5 / 62.2 against 60.8 / 60.4)
     - 10.0 %
     - 15.6 % (36.4 / 80.5 against 43.2 / 73.0)
     - 19.1 % (32.7 / 92.5 against 40.4 / 83.7)
     - 14.1 %
   * - carom_word8
     - 1.4 % (38.4 / 31.7 against 37.9 / 32.0)
     - 2.3 %
     - 0.5 %
     - 5.9 %
     - 16.2 % (67.6 / 5.35 against 66.8 / 6.39)
   * - carom_word16 (best sizing, bench view)
     - 1.9 % (18.9 / 13.3 against 18.6 / 13.4)
     - 3.1 %
     - 1.3 %
     - 11.8 % (-5.6 / 40.3 against -6.3 / 40.8)
     - 8.7 %

agreement_m16 now passes at all five corners (27.3 to 42.1 % before), which confirms the finger
writing as the largest term at m = 16; agreement_m8 passes at four and misses at fs by 1.0 mV on a
6.4 mV D_H = 1 margin (42.8 % before, on the smaller unit); agreement_m4 is unchanged, because its
one-finger inverter is written alike both ways, and its sf and ff misses are the share of the
corner's trip offset that review G1 of the fourth round describes. The budget by term that would
separate that share (the probes of G1 and G5) was not run in this step; agreement_m4 and m8 stay in
signoff/pending with these figures as the second attempt. Every row of the resized word and array
passed in the same run: pattern at 30 points, search time 3.83 ns at worst (sf, 1.08 V, -40 C),
energy 0.501 pJ, leakage 1.69 nA a word, vmin 0.680 to 0.947 V, mc margins sigma/mean 0.136 and
0.165, ctrl orderings 0 at 25 points, drivers 0.93 ns at worst after the change of
doc/drivers.rst, section 2.

5.3 Third attempt: the error by term, and the margin as the benches read it
-------------------------------------------------------------------------

``python -m isearchsizer.budget --run RUN --deck benches/agree{M}.sp --sizing sizing/m{M}.toml --out
DIR --jobs 2`` splits the error of one agreement run into terms (review G1 and G5 of the fourth
round). RUN is signoff's run folder of that row and corner (its run.sp and the extracted
cells.spice); the probes are second simulations of the same extracted word on the same run deck:

- held: the bench's own deck with SUM read 80 ps after RST falls in each of its four searches
  (history), and its phi_F(0) and phi_F(1) read with the lines held at their decision levels;
- fine: the same deck at half ngspice's RELTOL (resolution);
- lines_low: every line held low, so that only XL (the don't-care plates), the phases and the reset
  switch move (the model's constant terms: injection, gate and wiring);
- lat_held: the ramp with LAT and LATB held at their decision levels, where the bench returns them
  to reset before the ramp (the latch's term);
- rate_400 and rate_1600: the ramp over 400 and 1600 ns besides the bench's 800 ns, fitted as
  x0 + k r + L / r (the quasi-static crossing x0, the lag k r and the leakage L / r);
- dc: a DC sweep of SUM on the extracted word (SUM brought out as a port, RST open, the inverter
  enabled), whose MID crossing is the trip.

Each term is in mV of SUM, model less ngspice; with them error_hi = phi0 - (trip + static + lag) +
map and error_lo = (trip + static + lag) - phi1 - map, which isearchsizer/budget.py checks against
the bench's own reading. That sum closes by construction, since its terms partition the same
levels; the independent comparisons are the DC trip against the three-rate fit (static) and the
held phi_F against the model. The command exits with status 1 when the terms miss the bench's error
by more than 0.2 mV, a margin moves by more than 0.1 mV at half RELTOL, or SUM after RST spreads by
more than 0.2 mV over the searches; none of the cases below did. The terms at 1.2 V, 27 C, on the extracted carom_word4 and
carom_word16 of the signoff run of section 5.2 (the drawing of commit 0cdb869, which the later
commits keep), are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Term (mV)
     - m = 4: tt / sf / fs / ff
     - m = 16: tt / sf / fs
     - Fit over tt, sf, fs, m = 4 and m = 16 (constant + share of the trip offset)
   * - phi0: model phi_F(0) less held
     - -1.86 / -1.01 / -2.07 / -1.98
     - 0.13 / 0.09 / -0.04
     - -1.64 + 0.016 x; 0.06 + 0.002 x
   * - phi1: model phi_F(1) less held
     - -2.27 / -2.10 / -2.41 / -2.79
     - -0.08 / -0.09 / 0.14
     - -2.26 + 0.005 x; -0.01 - 0.004 x
   * - trip: table less the extracted DC trip
     - 0.00 at every corner
     - 0.00 at every corner
     - 0
   * - static: DC trip less the quasi-static crossing
     - 0.00 at every corner
     - 0.00 at every corner
     - 0
   * - lag: quasi-static less the crossing at 800 ns
     - -0.24 / -0.23 / -0.24 / -0.15
     - -0.04 / -0.04 / -0.04
     - -0.24; -0.04
   * - map: the reading of x* (model's less bench's)
     - 1.48 / 0.85 / 1.62 / 1.24
     - 0.18 / 0.11 / 0.02
     - 1.31 - 0.012 x; 0.10 + 0.001 x
   * - of which the LAT state
     - 0.08 / 0.11 / 0.11 / 0.06
     - -0.01 / 0.00 / 0.00
     - 0.10; 0.00
   * - low: every line low, model less ngspice
     - -2.70 / -2.47 / -2.94 / -3.35
     - -0.22 / -0.22 / -0.23
     - -2.70 + 0.007 x; -0.23
   * - history: spread of SUM after RST over four searches
     - 0.002 / 0.001 / 0.002 / 0.001
     - 0.004 / 0.002 / 0.005
     - under 0.2 mV everywhere
   * - resolution: a margin at half RELTOL
     - 0.001 / 0.001 / 0.029 / 0.000
     - 0.001 / 0.001 / 0.002
     - under 0.1 mV everywhere
   * - error hi / lo
     - -0.14 / 0.56, 0.07 / 1.02, -0.21 / 0.55, -0.60 / 1.40
     - 0.35 / -0.14, 0.24 / -0.07, 0.03 / -0.21
     -

The trip offsets (the table's trip at the corner less at tt) are 32.4 mV (sf), -33.7 mV (fs) and
0.95 mV (ff) at m = 4 and 29.1 mV and -28.8 mV at m = 16; x in the fit is that offset in mV.

The budget found the term that the model left out. The benches read a margin on the line
(architecture section 1.3): x* is the ramped line's level, over VDD, at which SUM reaches the trip,
and margin_lo = x* step. The model had given phi_F(0) - trip and trip - phi_F(1), the margins on
SUM, which equal the line's only while SUM's capacitance is the same at every level. It is not: the
inverter's gate capacitance changes most near the trip, and the unit and C_R of m = 4 are small
beside it. At m = 4 the bench's own reading moved SUM's crossing from the level that x* maps to by
-0.28 mV at tt, 6.94 mV at sf, -7.72 mV at fs and 4.90 mV at ff, a share of 0.22 of the corner's
trip offset: the share that review G1 saw. The model now reads its margins the same way
(``Word.line_margins``): the balance is linear in the ramped plate's swing, so x* is the D_H = 1
node's charge balance at the trip over C_unit VDD, and the predicted margins are (1 - x*) step and
x* step. tests/test_budget.py shows that the two readings agree when the gate and switch curves are
made straight and differ otherwise. ``signoff run signoff/carom.toml`` of the working tree of this
change on six cores (commit 469e294 with its documents) gave margin_error_pct, the larger side, with
predicted against simulated hi / lo margins in mV:

.. list-table::
   :header-rows: 1

   * - Word
     - tt
     - ss
     - ff
     - sf
     - fs
   * - carom_word4
     - 0.9 %
     - 1.0 %
     - 1.9 % (42.6 / 74.4 against 43.2 / 73.0)
     - 1.2 % (40.5 / 84.7 against 40.4 / 83.7)
     - 1.4 %
   * - carom_word8
     - 1.2 %
     - 1.8 %
     - 0.9 %
     - 3.6 %
     - 6.0 % (67.0 / 6.01 against 66.8 / 6.39)
   * - carom_word16 (best sizing, bench view)
     - 1.9 %
     - 2.4 %
     - 1.8 %
     - 3.8 % (-6.11 / 40.8 against -6.35 / 40.8)
     - 1.7 %

Every spec row passed in that run (33 of 33), and the faults check judged sizer_no_cgate (15 of 15):
with the gate's charge dropped the resized word missed by 150 to 2191 %. Its rebuilt check failed on
two stray files that an earlier compile of the working tree had left under build/views; the clean
clone's CI run is in doc/ci.rst. The term that remains in map (1.3 mV at m = 4) is the model's
phi_F offset seen through the same reading, and the LAT state adds 0.1 mV.

What remains is a constant offset of the model's phi_F at m = 4, -1 to -2.8 mV on the held levels
and -2.5 to -3.4 mV with every line low, with almost no share of the trip offset (0.016 at most);
at m = 16 every term is within 0.25 mV. The trip table matches the extracted detector's DC trip
and the three-rate fit to the printed 0.001 mV at all seven points, the lag is 0.24 mV (m = 4) and
0.04 mV (m = 16), history stays under 0.01 mV and every deck resolves 0.03 mV or better. The m = 4
offset is under 3 % of its margins and was not traced further in this step; the -12.3 mV that
ngspice gives SUM 80 ps after RST falls (m = 4, tt) lies under the tables' 0 V floor, where the model
cannot be read.

Four widths that no test case holds were drawn and run as in section 5.1, outside CI, with the
sizings of the sweep of section 6: each sizing was drawn from a one-word ROM by ``isearchsizer views
--bench-view``, its agreement deck written by ``benches.agree_bench``, and the cells run through
``signoff run --only drc,lvs,pex`` (clean for all four) and ``signoff sim CONFIG agreeM --corner
tt,ss,ff,sf,fs`` on a scratch configuration (the scratch folders were not kept). margin_error_pct,
the larger side, at 1.2 V, 27 C:

.. list-table::
   :header-rows: 1

   * - Width (word)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - m = 5 at 1.08 V, served (1x010)
     - 1.3 %
     - 3.7 %
     - 0.9 %
     - 3.0 %
     - 1.3 %
   * - m = 6 at 1.08 V, served (10x101)
     - 1.8 %
     - 3.5 %
     - 1.0 %
     - 3.4 %
     - 2.6 %
   * - m = 9 at 1.2 V, served (10x100101)
     - 0.9 %
     - 1.3 %
     - 0.7 %
     - 3.8 %
     - 13.1 % (lo 1.87 against 2.15 mV)
   * - m = 12 at 1.2 V, refused, best sizing (10x1001x01x1)
     - 1.7 %
     - 2.7 %
     - 1.7 %
     - 49.7 % (hi 1.06 against 0.71 mV)
     - 4.7 %

Every difference is under 0.5 mV; the two large percentages are of the thin margins that the fixed
trip leaves at a skewed corner (review G3 of the fourth round), which the sizer judges against zero,
not against the target.

The sizer's search and its reports still judge the margins on SUM (phi_F - trip): only the agreement
model (isearchsizer/agreement.py) reads them on the line. At the agreement rows' points (1.2 V,
27 C) the two readings of the committed sizings differ by under 0.2 mV for m = 8 and 16 at tt, ss and
ff, by 0.7 to 1.1 mV for m = 8 at sf and fs, and by up to 7.8 mV at m = 4 (sf: 32.7 / 92.5 mV on SUM
against 40.5 / 84.7 mV on the line); moving the sizer's search to the line's reading resizes every
width and was not done in this step.

6 Skewed MOS corners
====================

The fixed trip is not sized to the target at mos_sf and mos_fs, where the inverter's trip moves by
about +30 mV and -30 mV against a SUM that does not follow, but a served width must still work
there without mismatch (plan section 4 step 4, review G3 of the fourth round). The sizer takes the
skewed corners with each cap corner (sf and fs with typ, wcs and bcs) at every supply from the
sizing's up and every temperature, and a design whose margin is at or below zero at any of those
points is not served. For each inverter whose least unit side meets the target but fails there,
it tries larger sides (0.25 um apart, then halved to the 5 nm grid), since a larger C_1 shrinks the
share of SUM's capacitance that the cap corner does not scale; the least area that holds both
wins. Where no size holds both, the width is reported infeasible for the fixed trip, with the
skewed point and a pointer to ``--detector autozero``, and its best sizing is written marked
infeasible. The report prints hi and lo margins and margin/sigma at every skewed point.
tests/test_skewed.py holds the cases: a zero margin at one skewed point refused and 0.01 mV served,
with the failing point listed first and last.

With the tables of section 2 (``make sizing``, this issue's run):

.. list-table::
   :header-rows: 1

   * - Width at 1.08 V
     - Result
     - Least skewed margin
   * - m = 4
     - served: Wn 1 / Wp 1.5 / L 0.13 um, C_1 4.22 fF, margin/sigma 4.10, 383 um2
     - 13.0 mV (sf/bcs, 1.08 V, -40 C, match side)
   * - m = 8
     - served: Wn 1 / Wp 2.5 / L 0.18 um, C_1 13.03 fF (side 2.895 um, before 1.94 um and 5.96 fF),
       C_R 76.59 fF, margin/sigma 5.40, 799 um2 (before 637 um2)
     - 0.01 mV (sf/bcs, 1.08 V, 125 C, match side) and 0.04 mV (fs/wcs, 1.08 V, 27 C)
   * - m = 16
     - infeasible for the fixed trip; best Wn 4 / Wp 10 / L 0.18 um, C_1 20.8 fF, margin/sigma 4.00
     - -14.5 mV (fs/wcs, 1.08 V, 27 C, D_H = 1 side)
   * - m = 32
     - infeasible: margin/sigma reaches only 2.04
     - (not reached)

With ideal parts (``size()`` without a wiring, one run each outside the loop) the sizer serves m = 5
(least skewed margin 11.7 mV), 6 (3.0 mV) and 7 (0.32 mV) and refuses m = 9 (-4.2 mV at fs/wcs,
1.08 V, 27 C), 10, 11 and 12 at 1.08 V, so the fixed trip serves 4 to 8 bits there.

Every width from 4 to 24 bits was then sized through the settling loop at 1.08 V and at 1.2 V, for
each detector, two at a time outside CI (``isearchsizer size --bits M --vdd V --target 4 [--detector
autozero] --out DIR --work DIR``, on the sizer of commit 469e294, before the loop rule below; the sizings and reports were not
kept in the repository). Each width settled or was refused with its reason:

.. list-table::
   :header-rows: 1

   * - Detector, supply
     - Served (margin/sigma; passes)
     - Refused, with the binding reason
   * - fixed trip, 1.08 V
     - 4 (4.10), 5 (4.04), 6 (4.01), 7 (4.43), 8 (5.40); 4 passes each
     - 9 to 22 at a skewed corner (-4.5 mV at fs/wcs for m = 9, falling to -19.1 mV for m = 22);
       23 and 24 reach margin/sigma 3.83 and 3.73 only, at C_1 50 fF and Wn 16 um
   * - fixed trip, 1.2 V
     - 4 (4.14), 5 (4.02), 6 (4.01), 7 (4.02), 8 (4.23), 9 (5.18); 4 passes each, 5 for m = 9
     - 10 to 22 at a skewed corner (-4.5 mV at fs/wcs for m = 10 to -19.3 mV for m = 22); 23 and
       24 reach margin/sigma 3.99 and 3.73 only
   * - autozeroed, 1.08 V
     - 4 to 16, 3 passes each
     - 17 to 24: SUM's load (100.3 fF at m = 17) passes the 20 to 100 fF of the history table
   * - autozeroed, 1.2 V
     - none
     - every width: the autozeroed sigma table holds 1.08 V only (ss_v1p08_t27)

In that sweep m = 12 at 1.08 V first ended unsettled after 8 passes: the sizer refused it at every
pass, and its best sizing hopped between a 1 / 2.5 um inverter on a 5.4 to 5.7 um unit and a
4 / 10 um inverter on a 2.9 um unit, each drawn on the other's wiring (19.6 and 34.4 fF on SUM). The
loop now ends such a width as refused, with the last pass's reason and best sizing, when every pass
on an extracted wiring refused it (tests/test_settle.py, both orders); a width served on any of
those passes that does not settle is still unsettled. Run again, m = 12 at 1.08 V is refused.

At the least unit side that meets the target (1.94 um) the 8-bit word kept -2.0 mV at fs/wcs,
1.08 V, 27 C, so m = 8 is now served on a unit side half as large again, at the smallest C_1 whose
skewed margins stay above zero; they stay above zero by 0.01 mV only, under the model's own error
at those points, which the agreement rows measure at sf and fs with typical caps only. m = 16 is no
longer served by the fixed trip: ``isearchsizer compile`` refuses 16-bit ROMs
(tests/test_compiler.py), which also closes the compiled 16x16 array's missed matches at sf of
doc/array8x8.rst section 11. The agreement_m16 and 16-bit stretch rows still run on its best
sizing as a bench view.

The settling loop ends when a pass draws a word with the same inverter, a unit side within one 5 nm
grid step and a C_R within 1 % of its length (C_R is solved from the unit, so it moves further) of
the word whose extraction it solved on (isearchsizer/settle.py). A cycle of one grid step in the
unit's side and C_R, which had ended a 1.08 V width unsettled after 8 passes at review, now ends in
a sizing (tests/test_settle.py, both orders), as does the three-pass cycle that the sizer fault's
build fell into (unit 1.995, 2.005 and 2 um, C_R 11.715 to 11.805 um), which first ended its build
unsettled in this step's signoff run. Drawings further apart keep the floor rule. m = 32 now
settles in 3 passes (C_R 167.915 and 168.03 um at one unit), where it took 4.

7 Autozeroed detector
=====================

``isearchsizer size --bits M --vdd V --target T --detector autozero`` sizes carom_azdet{m} and
writes sizing/az{M}.toml and sizing/az{M}_report.txt. ``make sizing`` sizes m = 8 at 1.08 V with
target 4.

7.1 Charge balance
------------------

In reset the transmission gate holds SUM at the inverter's own trip V_T. When RST falls the gate
leaves Q_inj on SUM, the plate of each mismatching bit then falls by VDD, and REF lifts C_Z by VDD.
Charge conservation gives equation (5) of the plan (isearchsizer/detector.py), where F_i is 1 for a
mismatching bit:

    phi_F - V_T = (C_Z VDD - sum_i C_i F_i VDD + Q_inj) / C_tot

phi_F is the root of this balance. The inverter's gate charge Q_g(V) - Q_g(V_T), taken with MID on
its transfer curve, and the wiring from SUM to MID enter it as charges, so C_tot holds them as
effective capacitances between V_T and phi_F. C_tot also holds the open gate, the wiring to quiet
nets and the wiring to RST, RSTB, LAT and LATB with their swings. C_Z is drawn as
C_1/2 - Q_inj/VDD, where C_1 is a bit's whole coupling to its plate line (cap_cmim and plate
wiring) and Q_inj is taken at tt, V and 27 C. With equal capacitors this gives

    phi_F(D_H) - V_T = (1/2 - D_H) C_1 VDD / C_tot
    margin           = C_1 VDD / (2 C_tot),   C_tot = (m + 1/2) C_1 + C_par

The margin is derived from phi_F(0) and phi_F(1), and tests/test_detector.py holds it to
VDD / (2m + 1) for ideal parts at m = 4, 8 and 16 and at 1.08 V and 1.32 V. A cap corner scales
C_Z and every C_i together. The sign of phi_F - V_T and the D_H at which it changes therefore stay
put when every MIM value is scaled by 0.9 or 1.1, and only the margin follows. The wiring is that of
the autozeroed candidate word's own extraction (section 2.1), RSTB and REF each with its own swing.

7.2 Characterisation tables
---------------------------

``make characterise`` writes the tables in the following table in a second pass
(``--tables az_trip az_charge az_inject az_wake az_sigma az_history``). With the five gates below,
``--tables az_inject az_wake az_sigma az_history --jobs 5`` took 1991 s.
The inverters are Wn = 1 um at each length with the Wp/Wn nearest the centring ratio of section 2,
and the gates are nMOS / pMOS widths of 0.15 / 0.3, 0.3 / 0.6, 0.6 / 1.2, 1 / 2 and 2 / 2 um at
L = 0.13 um, the last being the widest single finger that the detector generator draws. MID
carries 5 fF for the latch and its wiring, except in the history table.

.. list-table::
   :header-rows: 1

   * - Table
     - Contents
     - Conditions
   * - data/az_trip.csv
     - V_T of the inverter with its input tied to its output, the crowbar current and the
       small-signal conductance there, for Wn 1, 2 and 4 um
     - tt, ss, ff, sf, fs x 1.08, 1.2, 1.32 V x -40, 27, 125 C
   * - data/az_charge.csv
     - Q_g(V) - Q_g(V_T) and MID(V) within 0.2 V of V_T in 4 mV steps, the mean of an 80 ns ramp up
       and one down
     - as az_trip.csv
   * - data/az_inject.csv
     - the SUM step as RST falls and RSTB rises (100 ps edges), SUM's own capacitance from a 0.1 fC
       kick, their product Q_inj, and the open gate's capacitance on SUM, at SUM loads of 25, 50
       and 100 fF
     - as az_trip.csv
   * - data/az_wake.csv
     - SUM from VSS (hold device on, EVAL low) to within 1 mV of V_T after EN rises with RST high,
       and the settling of its last 50 mV, at SUM loads from 15 to 120 fF
     - tt, ss, ff, sf, fs x 1.08 V x -40, 27, 125 C
   * - data/az_sigma.csv, data/az_sigma_samples.csv
     - phi_F - V_T of an 8-bit word (4.5 fF units, C_Z 2.25 fF, 5.5 fF of still wiring, 0.8 fF to
       MID) at D_H = 0 and 1 over 60 samples of mos_ss_mismatch, one run and seed (5100 plus the
       sample) each
     - ss, 1.08 V, 27 C
   * - data/az_history.csv
     - history spread of phi_F of an 8-bit word (the az_sigma word with its units scaled to SUM loads
       of 20 to 100 fF, the carom_azlatch latch on MID with 5.55 fF of wiring, 5 fF on MATCH)
     - ss x 1.08 V x -40, 27 C, tt x 1.2 V x 27 C

The gate charge of data/charge.csv is not used here. Its 90 ns ramp from 0 V leaves MID lagging,
which puts its MID = SUM point 3 to 5 mV above the V_T of data/az_trip.csv. In a one-off
comparison, whose script was not kept, that curve tilted the balance by 1.5 mV (L = 0.13 um) to
3.8 mV (L = 0.5 um) between the two sides. The mean of the up and down ramps cancels the lag.
With data/az_charge.csv, equation (5) on the tables gives the mean phi_F - V_T of the sigma deck
within 0.05 mV at L = 0.13 um and 0.6 mV at L = 0.5 um for every inverter and gate
(tests/test_hand.py).

data/az_history.csv runs the word through seven searches on the word bench's 10 ns cycle
(all-mismatch, D_H = 1, match, D_H = 1, D_H = 1, match, match) and reads phi_F as v(SUM) when LAT
falls. Its history spread is the largest difference of phi_F between searches of equal D_H, the
first search left out. The spread depends on the load on MID, so the deck draws the word's own latch
there with MID's wiring from the extracted carom_azword8 (6.66 fF, less the 1.10 fF to SUM that the
deck's 0.8 fF Miller capacitor stands for). With 1 fF of wiring in its place the table had predicted
0.19 mV for the 0.6 / 1.2 um gate at 45 fF, where the extracted word gave 2.34 mV, and with 5.55 fF
it gives 2.20 mV (doc/azword8.rst, section 5.1).

Each table is checked at one point in tests/test_hand.py, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Table
     - Check
     - Result
   * - az_inject.csv
     - Q_inj of the 0.6 / 1.2 um gate at tt, 1.2 V, 27 C against a rerun with SUM held at V_T by a
       source
     - 0.1607 fC held, 0.1602 to 0.1610 fC in the table (limit 15 %)
   * - az_trip.csv
     - V_T, crowbar current and conductance against a DC sweep of the forced node
     - within 0.2 mV, 1 % and 3 %
   * - az_charge.csv
     - slope at V_T against the kick capacitance less the load and the open gate
     - 21.3 fF, within 10 %
   * - az_wake.csv
     - wake at ss, 1.08 V, -40 C, 120 fF, 0.6 / 1.2 um gate against (C/g) ln(V_T / 1 mV)
     - 9.42 ns against 9.67 ns (limit 0.75 to 1.33)
   * - az_sigma.csv
     - sample 0 rerun from its seed, and the sigma between the gate's channel-charge Pelgrom
       floor and a tenth of the inverter's trip sigma
     - equal to 0.2 uV, 0.22 mV against a trip sigma of 6.56 mV
   * - az_history.csv
     - 1 / 1.75 / 0.13 um inverter with the 0.15 / 0.3 um gate at ss, 1.08 V, -40 C, 45 fF rerun on
       its own, and the spread against gate width at 45 and 50 fF
     - 2.437 mV in the table, equal in the rerun within 3 %; the spread is not monotonic in the
       gate's width (2.44, 0.69, 2.20, 1.34 and 0.47 mV at 45 fF), a strict expected failure listed
       as azdetector:sizer:history_monotonic

7.3 Search
----------

The margin is taken at every MOS corner (tt, ss, ff, sf, fs) with each cap corner (typ, bcs, wcs),
at each characterised supply from V up and at -40, 27 and 125 C, each with the V_T, gate charge and
Q_inj of that point. An inverter whose crowbar current through a 5 ns reset at tt, 1.2 V, 27 C costs
more than 0.2 pJ a search is not used, which leaves out L = 0.25 and 0.35 um (0.21 pJ). For each
remaining inverter and gate the sizer scans unit sides on the 5 nm grid from the kit's least
cap_cmim up. C_Z is drawn square, with its side on the grid nearest C_1/2 - Q_inj/VDD, and a side
whose C_Z would fall under the kit's least cap_cmim (2.15 fF) is not drawn.

sigma combines in quadrature the MOS part of data/az_sigma.csv, the spread from cap_cmim mismatch of
every C_i and of C_Z, and kT/C, all at ss/wcs, V, 27 C. The MOS part moves charge, so it is carried
over as the table's sigma times the deck's C_tot over the design's C_tot. For each inverter and gate
the least side with margin/sigma at least the target is kept. It must then settle SUM in reset
within 4 ns, which is CLK low of a 10 ns cycle less the phase edges. That time is read from the last
50 mV of the wake table at every corner and temperature, with SUM loaded at the wcs cap corner. SUM
rings at small loads, so the slower of the two neighbouring table loads is taken. A design must also keep
its history spread within 1 mV, half the 2 mV of row az_word_history, because extraction and the
wiring on MID add to the deck's figure. The spread is read at each condition of
data/az_history.csv with SUM loaded at the wcs cap corner, and the larger of the two neighbouring
table loads is taken, as for the reset settling. When no pair that meets margin/sigma and reset
settling also meets this limit, the binding reason names the search history. The design of
least area is kept, and equal areas go to the lower crowbar current. A width that no inverter and
gate serve is reported with its binding reason, and the sizer exits with status 1 and writes only
the report. When no side up to the C_1 bound gives a C_Z of at least the kit's least cap_cmim, the
reason names C_Z.

7.4 Sizes and predicted figures
-------------------------------

The command gave the sizes in the following table at 1.08 V with target 4. Only az8 is committed
(sizing/az8_report.txt lists every point). m = 4 and 16 were sized once with ``--out`` into a
scratch folder, which was not kept, before the history limit existed, so their gates may change.

.. list-table::
   :header-rows: 1

   * - m
     - C_1
     - C_Z
     - inverter / gate (um)
     - worst margin
     - sigma
     - margin/sigma
     - crowbar, energy
     - wake
     - area estimate
   * - 4
     - 1.615 um, 4.17 fF
     - 1.145 um, 2.15 fF
     - 1 / 1.75 / 0.13, 0.3 / 0.6
     - 44.30 mV, sf/bcs, 1.08 V, -40 C
     - 1.242 mV
     - 35.66
     - 19.55 uA, 0.117 pJ
     - 4.67 ns
     - 334 um2
   * - 8
     - 1.48 um, 3.52 fF
     - 1.145 um, 2.15 fF
     - 1 / 1.75 / 0.13, 2 / 2
     - 24.26 mV, ss/bcs, 1.08 V, -40 C
     - 0.682 mV
     - 35.56
     - 19.55 uA, 0.117 pJ
     - 4.27 ns
     - 442 um2
   * - 16
     - 1.615 um, 4.17 fF
     - 1.145 um, 2.15 fF
     - 1 / 3 / 0.18, 0.3 / 0.6
     - 16.35 mV, ss/bcs, 1.08 V, -40 C
     - 0.376 mV
     - 43.46
     - 27.62 uA, 0.166 pJ
     - 5.07 ns
     - 689 um2

C_1 is set by the kit's least cap_cmim for C_Z, not by margin/sigma. For az8 the worst margin at
each MOS corner lies between 24.3 mV (ss) and 25.5 mV (ff), and the threshold
((margin_hi - margin_lo) / 2) lies between -2.3 and +1.5 mV over all 135 points. The 2 / 2 um
gate's negative Q_inj raises C_Z to the kit's least at a smaller C_1 than any other gate, which
gives the least area although the gate is the widest. The fixed trip of sizing/m8.toml keeps
1.7 mV at fs. C_tot of az8 is 75.4 fF at ss/wcs, 1.08 V, 27 C. In the first az8
sizing (0.15 / 0.3 um gate, 75.7 fF) 28.5 fF of it was the inverter's gate charge, mostly Miller
charge as MID swings. That is why the margin is about half
the 64 mV of equation (7) without C_par. The MOS mismatch part of sigma (0.18 mV) is a thirtieth of the same inverter's trip sigma (6.56 mV), so cap_cmim mismatch
dominates. m = 32 is refused (status 2), because its SUM load of 170 fF lies outside the wake
table. A supply other than 1.08 V is refused too, because data/az_sigma.csv holds only 1.08 V.
