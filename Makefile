# ------------------------------------------------------------------------------
# Makefile : howlsize flow targets
# ------------------------------------------------------------------------------

KIT     ?= sky130
PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
# the tree's own sources come first, so a copy of the project runs its own code
TOOL    := PYTHONPATH=$(CURDIR)/src $(PY) -m howlsize.cli
DESIGN  := designs/lcosc_$(KIT).toml
BUILD   := build/$(KIT)
GDS     := $(BUILD)/gds/lcosc_core.gds
CONFIG  := signoff/lcosc_$(KIT).toml
TABLES  := build/gmid/$(KIT)/physics.json
# the design file the sizer makes in CI, held to the committed one by sign-off's rebuilt check
SIZED   := $(BUILD)/design/lcosc_$(KIT).toml
JOBS    ?= $(shell nproc)

.PHONY: venv gmid size design predict tank netlist layout check-layout check-rules compare-sim compare compare-corners signoff demo \
        test pytest clean

# ---------------------------------------------------------------- venv -------
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# ---------------------------------------------------------------- flow -------
# bash's time adds the Python work to the processor time of the ngspice runs
gmid: venv
	@bash -c 'TIMEFORMAT="gmid $(KIT) time: %R s wall, %U s user, %S s system"; time $(TOOL) gmid --kit $(KIT)'

# the physics record is written last, so it stands for a finished set of tables
$(TABLES):
	$(MAKE) --no-print-directory gmid KIT=$(KIT)

# the sizer writes into build/; `make design` also copies the result over the committed file
size: venv $(TABLES)
	$(TOOL) size --kit $(KIT) --out $(SIZED)

design: size
	cp $(SIZED) $(DESIGN)

predict: venv $(TABLES)
	$(TOOL) predict --kit $(KIT)

tank: venv $(TABLES)
	$(TOOL) tank --kit $(KIT)

netlist: venv
	$(TOOL) netlist --kit $(KIT)

# the SG13G2 PCell library writes a module into the temporary folder, so each run has its own
layout: venv
	mkdir -p $(BUILD)/gds $(BUILD)/tmp
	TMPDIR=$(CURDIR)/$(BUILD)/tmp klayout -zz -r src/howlsize/layout/build.py -rd design=$(DESIGN) -rd out=$(GDS)

# the own check of guard rings, centroids and dummies, on the GDS and its record
check-layout: venv
	$(TOOL) check-layout --kit $(KIT)

# the own LU.b and wide-metal spaces, which the kit file states for SG13G2 alone
check-rules: venv
	@bash -c 'TIMEFORMAT="check-rules $(KIT) time: %R s wall, %U s user, %S s system"; time $(TOOL) check-rules --kit $(KIT)'

# ---------------------------------------------------------- comparison -----
# the schematic runs are made before sign-off, so its fault copies hold them
compare-sim: netlist
	@bash -c 'TIMEFORMAT="compare-sim $(KIT) time: %R s wall, %U s user, %S s system"; \
	  time $(TOOL) compare-sim --kit $(KIT) --jobs $(JOBS)'

# needs the sign-off run's folder as well as build/compare/KIT
compare: venv $(TABLES)
	@bash -c 'TIMEFORMAT="compare $(KIT) time: %R s wall, %U s user, %S s system"; time $(TOOL) compare --kit $(KIT)'

compare-corners: venv $(TABLES)
	$(TOOL) compare --kit $(KIT) --corners-only

# what sign-off judges: the layout, checked by the own layout check first (and on
# SG13G2 by the own rules), and the comparison's schematic runs, which its
# tank-loss fault reads
SIGNOFF_NEEDS := size netlist layout check-layout $(if $(filter sg13g2,$(KIT)),check-rules) compare-sim

# bash's time counts every ngspice, Magic and KLayout run that sign-off waits for
signoff: $(SIGNOFF_NEEDS)
	@bash -c 'TIMEFORMAT="signoff time: %R s wall, %U s user, %S s system"; time signoff run $(CONFIG)'
	@$(PY) -c 'import json, sys; checks = json.load(open(sys.argv[1]))["checks"]; \
	  print("signoff check seconds:", ", ".join("%s %.0f" % (name, check["seconds"]) for name, check in checks.items()))' \
	  build/signoff/$(basename $(notdir $(CONFIG)))/report.json

demo: netlist layout $(TABLES)
	$(TOOL) report --kit $(KIT)
	@echo
	$(TOOL) predict --kit $(KIT)

# ---------------------------------------------------------------- tests ------
pytest: venv
	$(PY) -m pytest -q

# pytest runs last, so its summary closes the log
test: venv
	$(MAKE) --no-print-directory gmid KIT=sky130
	$(MAKE) --no-print-directory gmid KIT=sg13g2
	@du -sh build/gmid/sky130 build/gmid/sg13g2
	$(MAKE) --no-print-directory tank KIT=sky130
	$(MAKE) --no-print-directory predict KIT=sky130
	$(MAKE) --no-print-directory signoff KIT=sky130
	$(MAKE) --no-print-directory compare KIT=sky130
	$(MAKE) --no-print-directory predict KIT=sg13g2
	$(MAKE) --no-print-directory signoff KIT=sg13g2
	$(MAKE) --no-print-directory compare KIT=sg13g2
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	$(PY) -m pytest -q

clean:
	rm -rf build
