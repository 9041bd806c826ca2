=============================
isearchsizer: CI on two cores
=============================

1 Design
========

``.ci/run`` installs what it needs, runs ``make test`` and fails unless signoff's verdict is PASS
or OPEN. ``make test`` builds every view, bench and sizing under build/views, runs pytest on JOBS
workers (one test file a worker), the guard-ring rule, ``signoff run signoff/carom.toml`` and the
tests that read that signoff run. JOBS is ``nproc``, which follows the cores that ``taskset``
leaves the job. The budget is 60 minutes on two cores, and the array and agreement words are
expected to add about 40 thread-minutes (plan, section 3), so this step must finish within 25
minutes.

2 Measured stages
=================

Both runs were ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of main, with
each output line time-stamped as it came. The first is main at bbc96d8, before this change, and the
second is cc14d5b. The stages are listed in the following table in seconds of wall time.

.. list-table::
   :header-rows: 1

   * - Stage
     - bbc96d8
     - cc14d5b
   * - venv and packages
     - 38 (with views and benches)
     - 40
   * - views and benches
     - (above)
     - 3
   * - sizing into build/views (five sizer runs, two at a time)
     - not built
     - 34
   * - pytest
     - 357 (one process)
     - 109 (two workers)
   * - rules
     - 1
     - 1
   * - signoff: drc, lvs, pex, rebuilt
     - 25
     - 29
   * - signoff: spec
     - 1677
     - 482
   * - signoff: faults
     - 112 (7 entries)
     - 62 (8 entries)
   * - pytest after signoff
     - 34
     - 13
   * - whole job
     - 2222
     - 744

The spec rows ran 183 ngspice decks at bbc96d8 and 185 at cc14d5b, the two more being the
fixed-trip word's energy and standby benches. 160 of them are the mc and azmc decks (40 samples at
1.08 V and 40 at 1.0 V for each word). The thread time of each kind of deck, from its run folder's
file times, is listed in the following table in seconds.

.. list-table::
   :header-rows: 1

   * - Decks
     - Runs
     - bbc96d8
     - cc14d5b
   * - mc
     - 80
     - 1563
     - 436
   * - azmc
     - 80
     - 1498
     - 364
   * - word, azword, azref_early, azref_late
     - 20
     - 210
     - 112
   * - the rest (wake, energy, standby)
     - 3 and 5
     - 4
     - 4

The 800 ns x* ramp of the mc decks is now stepped at 100 ps (one edge) instead of 25 ps, which
moved phi_F and the margins by under 0.01 mV. The search decks step at 50 ps, which moved the
history spread by 0.003 mV. isearchsizer/benches.py names the runs behind both figures.

3 Work that was done twice
==========================

The following were run twice in the bbc96d8 job, and each now runs once.

.. list-table::
   :header-rows: 1

   * - Work
     - Before
     - Now
   * - m4, m8, m16 and az8 sizings
     - pytest sized them again to compare with sizing/ (about 100 s)
     - ``make sizing`` writes them to build/views/sizing, and the rebuilt check compares
   * - committed netlists and decks
     - ``make compile`` overwrote spice/ and benches/ in place, and pytest compared them with a
       second generation, so a stale committed view could never fail
     - written to build/views only; the rebuilt check compares each with its committed copy, and
       the fault stale_netlist shows that a changed generator fails it
   * - the azword run at tt
     - tests/test_az_point.py ran the deck again after signoff for one extra measure
     - the deck measures v(SUM) before RST falls (sum_zero_k), and the test reads signoff's run
   * - the sizer's curves
     - each call of a table curve converted its tuples to arrays (1 million calls a sizing)
     - the arrays are made once; the m8 sizing took 22.6 s after the change, where pytest's m8
       fixture had taken 41 s, with the same result byte for byte

No row, corner, sample count or fault was dropped. The faults check gained stale_netlist.

4 Later runs
============

The same job at 9addbfd, which differs from cc14d5b in documents, a test and ``make update`` only,
took 657 s on two cores (pytest 99 s, spec 420 s, faults 59 s). Without taskset, on the eight cores
of this machine, it took 273 s at 8959ac2.

5 With the settling loop and the agreement benches
==================================================

The sizings now settle on their own extraction (four to five sizer passes each, with a drawing and a
``signoff extract`` between passes), the library holds carom_word4 and carom_word16 with their
leaves (24 cells), the spec rows add agree4, agree8 and agree16 at five corners and mc16 with 40
samples, and the faults check adds sizer_no_cgate, whose build resizes m = 8. ``HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`` on a clean clone of e2134e6 took 1022 s (pytest 61 s, drc, lvs and
pex 11 to 12 s each, spec 462 s, faults 110 s, the tests after signoff 291 s, most of it the
extracted word's ramp deck of tests/test_mc_point.py and the autozeroed history deck at ss, 1.08 V,
-40 C, each about three minutes on one core). The same job with ``taskset -c 2-7`` (six cores) took
347 s, and at 08a4881, which differs in a test's name and a document, it took 305 s without
taskset on the eight cores of this machine.

6 With the drivers and ctrl
===========================

The library adds carom_bldrv_1_1, carom_xldrv and carom_ctrl (27 cells), the spec rows add the
drivers bench at six points and the ctrl bench at 25, and the faults check adds ctrl_no_wait and
key_latch_open (11 entries). ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of
07a4623 took 1307 s: pytest 83 s, drc 16 s, lvs and pex 12 s each, spec 684 s, faults 137 s and
the tests after signoff 278 s. At b8bee44, whose drivers and ctrl decks stepped at 1 ps and 2 ps,
the spec stage alone took 1134 s and the job 1756 s, with other runs on two further cores. On the
eight cores of this machine, without taskset, a clean clone of 7d33f77 (which differs from 07a4623
in documents and a pending reason) took 487 s.

7 With the array
================

The library adds carom_8x8 and carom_bldrv_1_2 (29 cells). The array bench runs at 32 points:
rows pattern and search_time share 30 runs (tt, ss, ff, sf and fs at two supplies and three
temperatures, as the project's configuration holds five corners), pattern_quick adds one and the
pending energy row one. The faults check adds cmim_open_array, cmim_open_array_pattern and
sum_short_array (14 entries), each built with ``make array``. One run of the array deck takes about
60 s on a core of its own and 80 to 100 s with eight runs side by side, against the plan's 45 s.
Its step is set by the circuit's edges, not by the 100 ps largest step (200 ps ran 3 to 11 %
faster) nor by the solver (KLU ran 8 % faster), by ngspice runs of the decks of 1ca1b3d's signoff
run at four points, outside CI. ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
on a clean clone of 37add0f took 3076 s: pytest 156 s, drc 23 s, lvs and pex 21 s each, spec
2111 s, faults 356 s and the tests after signoff 279 s. The same job on a clean clone of 569fd22,
whose design is the same, took 2390 s: pytest 127 s, drc 87 s, lvs and pex 80 s each, spec 1555 s,
faults 289 s and the tests after signoff 280 s. Why the first run's spec stage took 556 s longer
was not found. The slower run leaves 9 minutes of the hour, which the energy, standby and vmin
benches of the next step must fit in. On the eight cores of this
machine, without taskset, a clean clone of f3d24d7 (which differs from 37add0f in a refusal path of
the compiler, its tests and documents) took 802 s: pytest 80 s, spec 452 s and faults 118 s.

8 With the array's views, energy, standby, vmin and stated cycle
================================================================

The spec rows add the array bench at tt, 1.2 V, 27 C for row energy (32 array runs in all, each
with the energy search added to its list), the standby bench of the array, and the vmin bench at
five corners (seven word-bench passes each). The compile of rom8x8 in ``make views`` now also
extracts carom_ctrl and the drivers and runs eight ctrl decks for the stated cycle, and the faults
check adds ctrl_long_chain (15 entries). ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a
clean clone of 1960d61, with nothing else running, took 4275 s: set-up 321 s, pytest 563 s, drc,
lvs and pex 24 s each, spec 2840 s, faults 510 s and the tests after signoff 37 s. The array runs
took 3359 of the spec stage's thread-seconds, 108 s a run on average over their 31 points (83 s at
tt, 1.2 V, run alone). An earlier clean clone, 3ca42c4, took 4164 s while other simulations shared
the machine.

That is over the hour, so three things were changed at 2653ca1, none of them a row, point, sample or
fault. The array deck runs on KLU, which ran the tt point in 77.4 s against 82.7 s with the same
figures to the last printed digit (the run's deck of 1960d61, once each, outside CI); a 200 ps step
gave no gain and moved the search time by 0.06 ns, and KLU ran the mc16 and ctrl decks 5 to 7 %
slower, so they keep the default solver. The tiler's test compiles its two ROMs from wire records
kept in tests/cases/wiring, in place of extracting them and running their ctrl decks, which had
made pytest four times longer. The sizer fault builds the word views alone (``make word-views``),
because its row runs a word, and a new m = 8 sizing otherwise made the build extract the array and
state its cycle again.

9 With the word resized for the skewed corners
==============================================

Three changes since section 8 cut the work without dropping a row, point, sample or fault:

- In ``make compile``, the views and the sizings run side by side under one job server.
- The charge table parses a clean row in one pass.
- The ramp decks (mc, mc16, azmc and agree4, 8 and 16) bound their step at 500 ps in place of 100 ps
  (isearchsizer/benches.py).

A clean clone of 3960f40 (the first two changes, on the earlier word) took 3807 s under
``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``:

- set-up 226 s (359 s at 2653ca1);
- pytest 222 s;
- drc, lvs and pex 23 s each;
- spec 2647 s;
- faults 413 s;
- the tests after signoff 295 s.

That run shared the machine with the sizer's characterisation and sizings on the other six cores.
Its verdict was SIGNOFF OPEN.

The clean clone of 856e6ea failed the rebuilt check on benches/ctrl.sp. Its PHI load printed
150.04 fF against the committed 150.03 fF, which was written from a working tree whose compile
caches had been made before the drive change. The run was stopped in its spec stage, and the
committed deck was replaced by the clean clone's.

The clean clone of 0cdb869 is the run of this section. Its stages so far:

- set-up 412 s, with the sizer now scanning the skewed corners for every candidate of the
  infeasible m = 16 and m = 32;
- pytest 571 s. The same files took about 400 thread-seconds in the working tree (``--durations``),
  so much of the difference is probably the clean clone's empty compile caches; that was not
  checked;
- rebuilt 64 of 64;
- drc, lvs and pex 28 to 34 s.

The run ended with exit 0 and SIGNOFF OPEN after 3795 s: spec 2149 s (31 of 33 items; the
agreement_m4 and m8 rows are pending), faults 459 s (14 of 15; sizer_no_cgate is pending) and the
tests after signoff 201 s. That is over the hour on two cores. The eight-core time was not measured
in this step. The cuts still to make are:

- set-up: the skewed scan of widths that no candidate serves, which could be stopped by a check at
  the bound before the least-side scan;
- pytest and the tests after signoff: the sizer's refusal of m = 9 (83 s), and the cold caches
  (the tests after signoff took 201 s here against 45 s in the working tree).

10 Kept wire for the tiler's test, and a faster sizer
======================================================

The cold clone's pytest of section 9 spent 183 s in the tiler's test of rom16x8_mixed and 94 s in a
compiler test, where a warm tree spent 43 s and under 3 s. The first compiled its ROM from a
record in tests/cases/wiring whose key was of the drawing before the word was resized, so it drew
and extracted the array and ran its ctrl decks for the cycle; the record was written again
(``isearchsizer compile tests/cases/rom16x8_mixed.rom --fresh --wiring-out ...``) and
tests/test_tiler.py now fails when a record's key is not today's drawing's. The second ran the
ctrl decks of a made-up ROM whose cycle it does not judge; it takes rom8x8's kept cycle. The sizer
reads a curve at one voltage in pure Python (the same doubles as ``np.interp``, checked on 200 000
points), parses its tables once a process, and works the C_R bounds in place; the sizings of m = 4,
8, 16, 32 and az8 came out byte for byte the same (``isearchsizer size`` into a scratch folder,
compared with sizing/). No row, point, sample or fault was dropped.

``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of 102389d took 3295 s, with exit
0 and SIGNOFF OPEN (agreement_m4 and m8 and sizer_no_cgate were still pending at that commit):

- set-up 294 s;
- pytest 236 s;
- drc, lvs and pex 27 to 30 s;
- spec 2229 s (the array's 31 runs about 2800 thread-seconds of it);
- faults 465 s;
- the tests after signoff 38 s.

Other simulations ran on the machine's six other cores during that run. The tests after signoff
took 201 s in section 9 and 38 s here, with the same tests; the cause of the earlier figure was not
found.

The array deck was tried outside CI at its tt point (one ngspice run each, the same deck and
netlist): 88 % of its time is the models' load, 4 Newton iterations a timepoint. A largest step of
0.5 ns cut the iterations by 10 % but moved the search time by 0.07 ns, and RELTOL of 2e-3 and 5e-3
ran 13 % and 21 % faster but moved the search time by 0.017 ns and the energy by 0.6 %; ABSTOL 1e-10,
VNTOL 1e-5, ITL4 6 and Gear changed nothing or ran slower. The deck keeps its settings.

11 With the agreement rows judged, and one thread a run
=======================================================

``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of ca2a833, with the machine
otherwise quiet, took 3648 s, 48 s over the hour, with exit 0 and SIGNOFF PASS (every row of the
configuration passed; signoff/pending still lists the parts not built):

- set-up 285 s;
- pytest 237 s;
- drc, lvs and pex 28 to 44 s;
- spec 2258 s;
- faults 612 s: sizer_no_cgate is now judged, and the ctrl faults' builds took 68 to 86 s;
- the tests after signoff 209 s.

The tests after signoff ran in 38 s at 102389d and in 209 s here. The cause: ngspice built with
OpenMP runs two threads unless a deck or its .spiceinit sets num_threads. The project's own runs
(``characterise.run``: the tests' decks, the cycle's ctrl runs, the budget, the characterisation)
copied the kit's .spiceinit, which does not set it, and several of their decks did not set it
either. Two such runs side by side on two cores left each one's second thread spinning on the
other's core. test_az_point's history deck took 201 s and test_mc_point's ramp 172 s, against 22 s
and 7 s with one thread a run. The time depends on which of them happen to overlap, which is why it
moved from run to run. Signoff's own runs were not affected: its .spiceinit sets one thread. Since
87137ea, each of the project's own runs writes ``set num_threads=1`` into the .spiceinit of its
folder (tests/test_characterise.py). The same tests then took 70 s on two cores (ci12's tree with
that change, run again outside CI).

A clean clone of 87137ea was started under ``taskset -c 0,1`` at the same time as a second clean
clone under ``taskset -c 2-7``. The six-core run was started so that a green result of that commit
would be known within this step; it shares the machine's memory with the two-core run for its first
twenty minutes or so. The six-core run ended green in 1479 s with SIGNOFF PASS: spec 920 s, faults
212 s, the tests after signoff 33 s. The two-core run ends after this step, so its time is not in
this document yet; the eight-core time was not measured.


12 With the Verilog model's search time
=======================================

``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of 1054b4f took 1998 s, with
exit 0 and SIGNOFF PASS. Its stages were pytest 137 s, drc, lvs and pex 23 to 29 s, spec 1403 s,
faults 255 s and the tests after signoff 19 s. For its first five minutes, seven scratch compiles
ran on cores 2 to 7, and for its last ten minutes a six-core clean clone of 8f55ba4 (a document
change later) ran beside it. That six-core run took 743 s with SIGNOFF PASS (spec 461 s, faults
97 s). The two-core spec stage took 2258 s at ca2a833 and 1403 s here; the share of the one-thread
change of 87137ea in that drop was not measured.

