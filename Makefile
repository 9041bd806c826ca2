# ==============================================================================
# Makefile: views, benches, tests and signoff of isearchsizer
# ==============================================================================
VENV     := .venv
PYTHON   := $(VENV)/bin/python
ROM      ?= tests/cases/word8.rom
SIGNOFF  ?= signoff
JOBS     ?= 4
TARGET   ?= 4
SUPPLY   ?= 1.08
SIZED    := 4 8 16
UNSERVED := 32

.PHONY: compile views benches first-cut characterise sizing wiring test pytest pytest-extracted rules signoff mc500 clean

compile: views benches

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# ------------------------------------------------------------------------------
# Views and benches
# ------------------------------------------------------------------------------
views: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli views --rom $(ROM)

benches: $(VENV)/installed
	$(PYTHON) -m isearchsizer.benches word --rom $(ROM) --out benches/word.sp
	$(PYTHON) -m isearchsizer.benches mc --rom $(ROM) --out benches/mc.sp
	$(PYTHON) -m isearchsizer.benches azword --rom $(ROM) --out benches/azword.sp
	$(PYTHON) -m isearchsizer.benches azmc --rom $(ROM) --out benches/azmc.sp
	for bench in azwake azenergy azstandby azref_early azref_late; do \
		$(PYTHON) -m isearchsizer.benches $$bench --rom $(ROM) --out benches/$$bench.sp || exit 1; \
	done

first-cut: $(VENV)/installed
	$(PYTHON) study/first_cut.py

# ------------------------------------------------------------------------------
# Sizer: ngspice tables, wiring from the extracted word, sizings
# ------------------------------------------------------------------------------
characterise: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli characterise --jobs $(JOBS)
	$(PYTHON) -m isearchsizer.cli characterise --jobs $(JOBS) --tables az_trip az_charge az_inject az_wake az_sigma az_history

wiring: $(VENV)/installed
	$(PYTHON) -m isearchsizer.cli wiring --rom $(ROM)

# Widths in UNSERVED are expected to be infeasible: the sizer exits 1 and writes only its report.
sizing: $(VENV)/installed
	for bits in $(SIZED); do \
		$(PYTHON) -m isearchsizer.cli size --bits $$bits --vdd $(SUPPLY) --target $(TARGET) || exit 1; \
	done
	for bits in $(UNSERVED); do \
		$(PYTHON) -m isearchsizer.cli size --bits $$bits --vdd $(SUPPLY) --target $(TARGET); \
		test $$? -eq 1 || exit 1; \
	done
	$(PYTHON) -m isearchsizer.cli size --bits 8 --vdd $(SUPPLY) --target $(TARGET) --detector autozero

# ------------------------------------------------------------------------------
# Tests and signoff
# ------------------------------------------------------------------------------
test: compile pytest rules signoff pytest-extracted

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q -m "not extracted"

pytest-extracted: $(VENV)/installed
	$(PYTHON) -m pytest -q -m extracted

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
