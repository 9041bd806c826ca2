# ==============================================================================
# Makefile: views, benches, tests and signoff of isearchsizer
# ==============================================================================
VENV    := .venv
PYTHON  := $(VENV)/bin/python
ROM     ?= tests/cases/word8.rom
SIGNOFF ?= signoff

.PHONY: compile views benches first-cut test pytest signoff clean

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

first-cut: $(VENV)/installed
	$(PYTHON) study/first_cut.py

# ------------------------------------------------------------------------------
# Tests and signoff
# ------------------------------------------------------------------------------
test: compile pytest signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/carom.toml

clean:
	rm -rf build
