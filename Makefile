# ------------------------------------------------------------------------------
# Makefile : howlsize flow targets
# ------------------------------------------------------------------------------

KIT     ?= sky130
PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
DESIGN  := designs/lcosc_$(KIT).toml
BUILD   := build/$(KIT)
GDS     := $(BUILD)/gds/lcosc_core.gds
CONFIG  := signoff/lcosc_$(KIT).toml

.PHONY: venv netlist layout signoff demo test pytest clean

# ---------------------------------------------------------------- venv -------
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# ---------------------------------------------------------------- flow -------
netlist: venv
	$(PY) -m howlsize.cli netlist --kit $(KIT)

layout: venv
	mkdir -p $(BUILD)/gds
	klayout -zz -r src/howlsize/layout/build.py -rd design=$(DESIGN) -rd out=$(GDS)

signoff: netlist layout
	signoff run $(CONFIG)

demo: netlist layout
	$(PY) -m howlsize.cli report --kit $(KIT)

# ---------------------------------------------------------------- tests ------
pytest: venv
	$(PY) -m pytest -q

# pytest runs last, so its summary closes the log
test: venv
	$(MAKE) --no-print-directory signoff KIT=sky130
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	$(PY) -m pytest -q

clean:
	rm -rf build
