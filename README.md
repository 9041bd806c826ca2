# isearchsizer

isearchsizer sizes and compiles a capacitive-threshold content-addressable ROM (CAROM) for the
IHP SG13G2 kit at 1.2 V (1.08 V to 1.32 V). Each word couples its bits to a summing node (SUM)
through unit MIM capacitors, and a clocked neuron-CMOS inverter on SUM raises MATCH only when
every unmasked bit agrees with the search key. Don't-care bits are stored by connection. The
detector follows "Configuration of a Low Power CAROM Using Clocked Neuron CMOS Inverters and Its
Operating Characteristics" (section 3).

## 1 Set-up

Two commands, run from the repository root, do all set-up on a fresh machine.

    make compile     # venv from pyproject.toml, then every view, bench and sizing under build/views
    make test        # pytest, the guard-ring rule, signoff run signoff/carom.toml, then the
                     # tests that read the netlists and runs of that signoff run

`make test` needs the machine's `signoff` command, which judges DRC, LVS, extraction and every
row of the specification after extraction, and compares the committed views with the ones just
built. The project does not carry its own copy. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. The
tools ngspice, Magic, Netgen, KLayout and Icarus Verilog and the kit under $PDK_ROOT (ihp-sg13g2)
are used where the machine has them. The Python packages named in pyproject.toml (numpy, scipy, pandas, klayout,
gdstk, spicelib, pytest, pytest-xdist) are installed from PyPI into .venv.

`.ci/run` is the CI job. It installs missing Debian packages (Icarus Verilog among them), runs `make test`, prints
signoff/pending and the wall time, and fails unless the verdict is PASS or OPEN. doc/ci.rst gives
the time of each stage on two cores.

## 2 Cells

The cells of one word are listed in the following table. Every device is a kit PCell of SG13_dev
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim); wiring, taps and the guard ring are drawn by the project.

| Cell | Contents | Ports |
|------|----------|-------|
| carom_bit0, carom_bit1, carom_bitx | one unit cap_cmim, PLUS on SUM, MINUS on BL, BLB or XL | SUM BL BLB XL |
| carom_det8 | drawn C_R, reset nMOS, clocked neuron inverter, p+ guard ring on VSS | SUM RST EVAL EVALB MID VDD VSS |
| carom_latch | clocked-CMOS latch, cleared while RST is high, MATCH high on a match | MID LAT LATB RST MATCH VDD VSS |
| carom_word8 | eight bit cells from tests/cases/word8.rom, carom_det8, carom_latch | BL0..BL7 BLB0..BLB7 XL RST EVAL EVALB LAT LATB MATCH VDD VSS |
| carom_azbit0, carom_azbit1, carom_azbitx | one unit cap_cmim, PLUS on SUM, MINUS on BL, BLB or VDD | SUM BL BLB VDD |
| carom_azdet8 | C_Z to REF, transmission gate from SUM to MID on RST and RSTB, the clocked neuron inverter, hold nMOS from MID to VSS on ENB, p+ guard ring on VSS | SUM RST RSTB EVAL EVALB REF ENB MID VDD VSS |
| carom_azlatch | the latch of carom_latch, drawn from the autozeroed sizing | MID LAT LATB RST MATCH VDD VSS |
| carom_azword8 | eight carom_azbit cells from tests/cases/word8.rom, carom_azdet8, carom_azlatch | BL0..BL7 BLB0..BLB7 RST RSTB EVAL EVALB REF ENB LAT LATB MATCH VDD VSS |
| carom_bldrv_{k}_{k} | column driver: KEY and MASK latches open on KEN, BL = PHI & (MASK \| !KEY) and BLB = PHI & (MASK \| KEY) through an OAI21 and an output stage of drive k each | KEN KEY MASK PHI BL BLB VDD VSS |
| carom_xldrv | the column driver's gate and stage with MASK tied high, onto XL | PHI XL VDD VSS |
| carom_ctrl | every phase from CLK, each non-overlap waiting for the phase before it, RST for PHI through a delay chain | CLK RST PHI EVAL EVALB LAT LATB KEN VDD VSS |
| carom_8x8 | the words of tests/cases/rom8x8.rom, mirrored in pairs, one column driver a bit, the XL driver and carom_ctrl (doc/array8x8.rst) | CLK KEY0..KEY7 MASK0..MASK7 MATCH0..MATCH7 VDD VSS |

Bit i's lines are BLi and BLBi, bit 0 being the least significant. SUM is labelled in the top
cell of the word so that benches can probe it after extraction.

The autozeroed word (carom_az cells) is built from sizing/az8.toml, which the sizer writes with
`--detector autozero`. Its cells have names of their own, so that the two libraries never clash
when their sizes differ. Both detectors are drawn round the same inverter block, rails, wells and
guard ring. The don't-care plates of the autozeroed word sit on VDD through the strap that joins
XL in the fixed-trip word, and RST is joined to the latch on Metal4 over the RSTB and ENB lines.
A C_Z under the kit's least cap_cmim (1.145 um a side) is refused, never enlarged. The gate and
hold devices are one finger each, 0.15 to 2 um wide.

The generators draw every sizing in the sizer's range: unit side 1.145 to 5.8 um, C_R from the
kit's least MIM up to 150 um long at the unit's height, Wn 1 to 16 um with Wp/Wn 1 to 8 and L 0.13
to 0.5 um in fingers of 0.15 to 2 um, and words of 4 to 24 bits (the widths that the sizer served
at 1.08 V with margin/sigma 4 before it judged the skewed corners; since then, through the settling
loop, the fixed trip serves 4 to 8 bits at 1.08 V and 4 to 9 bits at 1.2 V and refuses wider words,
and the autozeroed detector serves 4 to 16 bits at 1.08 V and no width at 1.2 V, whose sigma it has
no table for, doc/sizer.rst section 6; refused widths are drawn as bench views). The sizer's settling loop drew and extracted m = 20 to 24 and the
infeasible m = 32 (C_R 170 um) without DRC; carom_word4, carom_word8 and carom_word16
(tests/cases/word4.rom, word8.rom, word16.rom) go through DRC, LVS and pex in `signoff run`. C_R stays one plate. The
inverter stays one row of each type, so that a high Wp/Wn gives a long detector (about 170 um for
Wn 16 um at Wp/Wn 8). Units under 1.41 um pull BL and XL in towards BLB.

Every word carries a TopMetal1 VSS rail centred on its lower and upper edges, 1.64 um from SUM,
tied to VSS through a Metal1 strap in a 1.64 um column at its left end; mirrored rows of the array
share them (architecture section 5.1). The leaf cells of the 8-bit word keep the names above; those
of words of other widths carry the width (carom_bit0_w4, carom_latch_w16), as their unit caps and
detectors differ.

## 3 Commands

The make targets are listed in the following table.

| Target | Does |
|--------|------|
| compile | views, benches and sizing |
| views | the compile of ARRAY (tests/cases/rom8x8.rom) with a fresh extraction of its drawn array, its LEF and Verilog under build/views/lef and build/views/verilog, then build/views/spice/{cell}.spice and build/gds/{cell}.gds from sizing/m8.toml and the ROM word, the autozeroed cells from sizing/az8.toml when it exists, and the bench views of carom_word4 and carom_word16 |
| word-views | the words' views of `views` alone, without the array, as the sizer fault builds them |
| array | the compile of ARRAY on the wire kept in data/wiring, and its array bench, as the array faults build them |
| benches | build/views/benches/*.sp: word, mc, vmin, wordenergy and wordstandby of the fixed-trip word, and azword, azmc, azwake, azenergy, azstandby, azref_early and azref_late of the autozeroed word, from the ROM word; agree4, agree8, agree16 and mc16 from tests/cases/word{4,8,16}.rom; drivers, ctrl, array and standby from the compile of ARRAY (tests/cases/rom8x8.rom) |
| sizing | build/views/sizing/m4, m8, m16.toml and their reports at SUPPLY (1.08 V) and TARGET (4), m32.toml marked infeasible with its report, and az8.toml for the autozeroed word (`--detector autozero`), JOBS at a time; each settles on its own candidate word's extraction under build/sizing; `make size-m8 OUT=sizing` writes one into sizing/ |
| update | sizing, then views and benches, each copied over the committed sizing/, spice/, benches/, data/wiring/, lef/ and verilog/ |
| first-cut | study/first_cut.py: trip centring, gate charge, C_R sweep and corner table of the hand estimate into data/ |
| characterise | the sizer's ngspice tables into data/ (trip, charge, switch, delay, sigma; `--tables charge delay` took 855 s with --jobs 6, the charge deck writing the inverter a finger a device as drawn, doc/sizer.rst section 2), then the autozeroed detector's (az_trip, az_charge, az_inject, az_wake, az_sigma, az_history; about 25 minutes with JOBS=5) |
| drive-table | data/drive.csv and its companions: settling of the line and phase drivers at every drive and load, ss, 1.08 V, -40 C and 125 C (about 1 minute with JOBS=5) |
| pytest | the project's tests, less those marked extracted, on JOBS workers (pytest-xdist, one test file a worker) |
| rules | rules/guard_ring.py on every detector in build/gds: a closed p+ ring on VSS round its transistors |
| signoff | signoff run signoff/carom.toml |
| pytest-extracted | the tests that read build/signoff/carom (the x* margins against a DC trip, equation (5), the phase lines' charge) |
| mc500 | outside CI: the mc rows with 500 samples (JOBS cores), then data/mc500_word8.csv |

JOBS defaults to the number of cores that the job may use (`nproc`).

The committed views (spice/, sizing/, lef/, verilog/ and the generated decks in benches/) are never
written by `make compile`. Signoff's LVS and benches read the fresh copies under build/views, and its rebuilt
check compares each committed file with its fresh copy, so that a generator or table changed
without `make update` fails CI.

The sizer is also run alone, as `isearchsizer size --bits M --vdd V --target T [--detector
autozero] [--out DIR] [--work DIR]`. It solves, draws its candidate word, extracts it with
`signoff extract`, and solves again until a pass draws the same word as the pass before it, or one
with the same inverter, a unit within one 5 nm grid step and a C_R within 1 % of it (at most 8
passes); the sizing file's [extraction]
table names the netlist it rests on. It exits with status 1 when no size within C_1 <= 50 fF and
W L <= 40 um2 serves the width, and a fixed-trip width also counts as not served when its margin
is at or below zero at any skewed MOS corner (sf and fs with each cap corner; the report names the
point and points to `--detector autozero`). It then writes its best sizing marked
`status = "infeasible"`, which `isearchsizer views` refuses unless `--bench-view` asks for the
agreement and stretch benches' views. It exits with status 2 on a request it refuses and with 3,
writing no sizing, when the loop does not settle. doc/sizer.rst describes its equations, tables,
loop and results, and the agreement benches agree4, agree8 and agree16 (benches/agree_post.py).
`python -m isearchsizer.budget --run RUN --deck benches/agreeM.sp --sizing sizing/mM.toml --out DIR`
splits the error of one agreement run (RUN is signoff's run folder of that row and corner) into
terms by second simulations of the same extracted word (doc/sizer.rst section 5.3).

`isearchsizer compile ROM` (run by `make views` on tests/cases/rom8x8.rom) reads a ROM code file of
1 to 16 words, one a line in 0, 1 and x with `#` comments, and the sizing of its width. It refuses,
with the line number and without writing anything, another character, ragged widths, no word, more
than 16 words, a width with no sizing and an infeasible one. It sizes every line's and phase's
output stage from the ROM's loads and the drive table, refuses a ROM whose heaviest line or phase
cannot settle in its window (1.0 ns for lines, 0.5 ns for phases) with drive 16, and writes the
netlists and layouts of the whole array carom_{words}x{bits} and all its cells with a report of
every drive (build/views/compile/{rom}.toml). The drives are chosen first on estimated wire, then
again on the extracted wire of the drawn array (`signoff extract`) until a pass draws the array
that it extracted, at most four passes; extractions are kept under build/views/compile/wiring by
the drawing they belong to. `--fresh --wiring-out FILE` writes the settled wire, which
data/wiring/rom8x8.json keeps for rom8x8, so that `make array` and the array faults build without
extracting their planted layouts. `--kept DIR` reads such records from DIR in place of data/wiring;
tests/cases/wiring keeps those of rom3x4 and rom16x8_mixed for the tiler's test.

Each compile states its array's search cycle: the least CLK high and CLK low and the KEY and MASK
hold after CLK rising. They come from four runs of the ctrl bench on the extracted carom_ctrl and
the slowest line's driver, at ss and sf, 1.08 V, -40 C and 125 C, clocked at the bound of 5 ns high
and 10 ns low, and each is the worst of the four rounded up to 0.1 ns. CLK low must let EVAL rise
1 ns before RST falls and let KEN stay open until the slowest column latch has taken its KEY and
MASK; CLK high must cover the slowest line's settling, the sizing's SUM-to-MID delay and 0.3 ns for
the latch, and the delay chain's passing of PHI's rise; the hold is KEN's fall to 10 % plus 0.5 ns. The first three
make the search time (search_ns in the report), and CLK high is at least the first 0.1 ns step above it. A ROM whose
cycle passes the bound is refused with its figures, and nothing is written. The cycle goes into the report, the kept
wire record (data/wiring/rom8x8.json), the array and ctrl benches, which run at it, and the Verilog.

It also writes the array's LEF abstract, read from its GDS (build/views/lef, committed in lef/), and
a behavioural Verilog model (build/views/verilog, committed in verilog/): KEY and MASK taken at CLK
rising, each matching word's MATCH raised the search time later, before CLK falls, and cleared 0.5 ns after CLK
falls, with x for a hold, a CLK low or a CLK high shorter than stated. doc/drivers.rst gives the drivers and ctrl,
doc/array8x8.rst the floorplan, the array bench, the views and the figures.

`isearchsizer.cli views --sizing DIR` reads m{bits}.toml and az{bits}.toml from DIR in place of
sizing/, for trial sizings kept under build/. A file that DIR does not hold is read from sizing/,
and the netlists' first line names the file used. Corner crossings run outside CI with
`signoff sim signoff/crossings.toml BENCH --corner NAME` (word, drivers, ctrl, array).
Generated files (spice/, the decks in benches/, sizing/, data/) say in their first line which
command wrote them. The data tables are committed, so that CI sizes and tests without rerunning
`make characterise`.

The energy benches (wordenergy, azenergy, and the array bench's last search) count every source
alike: VDD times the charge that it delivers while sourcing over one all-mismatch search, the supply
included. A line source takes back on its falling edge what it gave on its rising one, so its net V
times I is never used. A ROM that admits no all-mismatch search, as rom8x8 does not, is measured on
the key that leaves every word the most mismatching bits, which the array deck names. The standby
bench parks the compiled array with CLK low after one search, and the vmin bench bisects the
supply of the word bench in one ngspice run.

## 4 Repository

The layout of the repository is as follows.

    isearchsizer/    cells.py (one description a cell), netlist.py, rom.py, benches.py, kit.py, cli.py,
                     detector.py (charge balance), devices.py (detector sizes, conditions, sigma fit),
                     tables.py, characterise.py, sizer.py, wiring.py (SUM's extracted wiring by group),
                     settle.py (the settling loop over sizer, layout and signoff extract), agreement.py
                     (the sizer's model of one extracted word), budget.py (its error by term),
                     montecarlo.py (per-sample table of mc runs)
                     compiler.py (ROM reading and drive sizing of `isearchsizer compile`), drive.py (loads,
                     the drive table and its runs), driver_benches.py (drivers and ctrl decks),
                     array_bench.py (the array bench's search list, its deck and the standby deck),
                     cycle.py (the stated search cycle from the ctrl runs)
    isearchsizer/views/    lef (LEF abstract from a block's GDS), verilog (behavioural model of an array)
    isearchsizer/layout/   KLayout generators: bitcell, detector, latch, word, logic (the drivers and ctrl
                     from their gate groups), array (the tiler), rows, frame (row heights shared by detector
                     and latch), draw, build
    sizing/          sizes of each word width, written by the sizer, with its reports
    spice/           netlists from the netlister
    lef/, verilog/   the compiled array's LEF abstract and behavioural model
    benches/         ngspice decks and their post scripts
    rules/           the project's own layout rule scripts (guard ring)
    signoff/         carom.toml, crossings.toml, carom.limits.toml (locked), pending
    study/           first-cut study and the equation (1) check on the extracted word
    data/            characterisation tables, first-cut tables, wiring/ (settled wire of the compiled rom8x8)
    doc/             design_review.rst, sizer.rst, word8.rst, azword8.rst, drivers.rst, array8x8.rst, ci.rst
    tests/           pytest; cases/ holds own inputs, fixtures/ inputs from elsewhere, faults/
                     the planted faults that signoff applies to a copy
