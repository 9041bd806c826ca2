# ==============================================================================
# Makefile: views, benches, tests and signoff of isearchsizer
# ==============================================================================
VENV     := .venv
PYTHON   := $(VENV)/bin/python
ROM      ?= tests/cases/word8.rom
ARRAY    ?= tests/cases/rom8x8.rom
# Words of the other widths that the agreement and stretch benches run; their views may read an infeasible sizing
WIDTHS   := 4 16
SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)
TARGET   ?= 4
SUPPLY   ?= 1.08
SIZED    := 4 8
UNSERVED := 16 32
BUILT    := build/views
BENCHES  := word mc vmin wordenergy wordstandby azword azmc azwake azenergy azstandby azref_early azref_late
# Benches of one width each, written from tests/cases/word{width}.rom: bench:width
WIDTH_BENCHES := agree4:4 agree8:8 agree16:16 mc16:16
# Benches of the array's drivers and ctrl, written from the compile of ARRAY
ARRAY_BENCHES := drivers ctrl array standby
OUT      ?= $(BUILT)/sizing
# A sub-make under `make compile` takes its slots from the job server; one started alone takes JOBS
SHARED_JOBS = $(if $(findstring jobserver,$(MAKEFLAGS)),,-j$(JOBS))

.PHONY: compile views-benches views word-views array benches first-cut characterise drive-table sizing update test pytest pytest-extracted rules signoff mc500 clean

# The views and benches of the array and words share no file with the sizings, so the two chains run side by side
# under one job server: the compile's single-threaded drawing and extraction fill the cores that the sizings leave.
compile: $(VENV)/installed
	$(MAKE) --no-print-directory -j$(JOBS) views-benches sizing

views-benches: $(VENV)/installed
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory benches

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# ------------------------------------------------------------------------------
# Views, benches and sizings, written under build/views beside the committed copies
# ------------------------------------------------------------------------------
# The compile goes first: the word views write the leaf cells that it shares with them again, under their own banner.
views: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli compile $(ARRAY) --fresh --wiring-out $(BUILT)/wiring/$(notdir $(ARRAY:.rom=.json)) \
		--spice $(BUILT)/spice --gds build/gds --lef $(BUILT)/lef --verilog $(BUILT)/verilog
	$(MAKE) --no-print-directory word-views

# The words' views alone, as the sizer fault builds them: its row runs a word, not the array
word-views: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli views --rom $(ROM) --spice $(BUILT)/spice
	for width in $(WIDTHS); do \
		$(PYTHON) -m isearchsizer.cli views --bench-view --rom tests/cases/word$$width.rom --spice $(BUILT)/spice || exit 1; \
	done

# The array of ARRAY and its bench alone, on the wire kept in data/wiring, as the array faults build them
array: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli compile $(ARRAY) --spice $(BUILT)/spice --gds build/gds
	$(PYTHON) -m isearchsizer.benches array --rom $(ARRAY) --out $(BUILT)/benches/array.sp

benches: $(VENV)/installed
	for bench in $(BENCHES); do \
		$(PYTHON) -m isearchsizer.benches $$bench --rom $(ROM) --out $(BUILT)/benches/$$bench.sp || exit 1; \
	done
	for pair in $(WIDTH_BENCHES); do \
		bench=$${pair%%:*}; width=$${pair##*:}; \
		$(PYTHON) -m isearchsizer.benches $$bench --rom tests/cases/word$$width.rom --out $(BUILT)/benches/$$bench.sp || exit 1; \
	done
	for bench in $(ARRAY_BENCHES); do \
		$(PYTHON) -m isearchsizer.benches $$bench --rom $(ARRAY) --out $(BUILT)/benches/$$bench.sp || exit 1; \
	done

# Each sizing settles on its own candidate word's extraction (isearchsizer/settle.py), drawn under build/sizing.
# Widths in UNSERVED are expected to be infeasible: the sizer exits 1 and writes its best sizing marked infeasible.
# OUT=sizing writes the committed folder itself, as the sizer fault's build does.
SIZINGS := $(SIZED:%=size-m%) $(UNSERVED:%=unserved-m%) size-az8

sizing: $(VENV)/installed
	rm -rf $(BUILT)/sizing
	$(MAKE) --no-print-directory $(SHARED_JOBS) $(SIZINGS)

size-m%: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli size --bits $* --vdd $(SUPPLY) --target $(TARGET) --out $(OUT) > /dev/null

unserved-m%: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli size --bits $* --vdd $(SUPPLY) --target $(TARGET) --out $(OUT); \
		test $$? -eq 1

size-az8: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli size --bits 8 --vdd $(SUPPLY) --target $(TARGET) --detector autozero --out $(OUT) > /dev/null

# The committed views from the ones just built, after a change to a generator or a table
update: sizing
	rm -f sizing/*
	cp $(BUILT)/sizing/* sizing/
	$(MAKE) --no-print-directory views benches
	rm -f spice/*.spice benches/*.sp data/wiring/*.json lef/*.lef verilog/*.v
	cp $(BUILT)/spice/*.spice spice/
	cp $(BUILT)/benches/*.sp benches/
	mkdir -p data/wiring lef verilog
	cp $(BUILT)/wiring/*.json data/wiring/
	cp $(BUILT)/lef/*.lef lef/
	cp $(BUILT)/verilog/*.v verilog/

first-cut: $(VENV)/installed
	$(PYTHON) study/first_cut.py

# ------------------------------------------------------------------------------
# Sizer: ngspice tables, wiring from the extracted word, sizings
# ------------------------------------------------------------------------------
characterise: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli characterise --jobs $(JOBS)
	$(PYTHON) -m isearchsizer.cli characterise --jobs $(JOBS) --tables az_trip az_charge az_inject az_wake az_sigma az_history

# Settling of the line and phase drivers at ss, 1.08 V, -40 C, which the compiler sizes them from
drive-table: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli characterise-drive --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Tests and signoff
# ------------------------------------------------------------------------------
test: compile pytest rules signoff pytest-extracted

# Each test file runs whole on one worker, so that its module fixtures are computed once.
pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile -m "not extracted"

pytest-extracted: $(VENV)/installed
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile -m extracted

rules: $(VENV)/installed
	$(PYTHON) rules/guard_ring.py build/gds

signoff:
	$(SIGNOFF) run signoff/carom.toml

# ------------------------------------------------------------------------------
# Outside CI: the mc rows with 500 samples
# ------------------------------------------------------------------------------
MC500_OUT := build/mc500

mc500: $(VENV)/installed
	$(SIGNOFF) sim signoff/carom.toml mc --samples 500 -j $(JOBS) --out $(MC500_OUT)
	$(PYTHON) -m isearchsizer.montecarlo $(MC500_OUT)/spec/mc --out data/mc500_word8.csv

clean:
	rm -rf build
