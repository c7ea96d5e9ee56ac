# ------------------------------------------------------------------------------
# Makefile : howlsize flow targets
# ------------------------------------------------------------------------------

KIT       ?= sky130
PYTHON    ?= python3.11
VENV      := .venv
PY        := $(VENV)/bin/python
# the tree's own sources come first, so a copy of the project runs its own code
TOOL      := PYTHONPATH=$(CURDIR)/src $(PY) -m howlsize.cli
COMMITTED := designs/lcosc_$(KIT).toml
# DESIGN=FILE on the line renders, draws and predicts another design of the same kit
DESIGN    := $(COMMITTED)
BUILD     := build/$(KIT)
GDS       := $(BUILD)/gds/lcosc_core.gds
CONFIG    := signoff/lcosc_$(KIT).toml
TABLES    := build/gmid/$(KIT)/physics.json
# the design file the sizer makes in CI, held to the committed one by sign-off's rebuilt check
SIZED     := $(BUILD)/design/lcosc_$(KIT).toml
JOBS      ?= $(shell nproc)

# these read the committed design alone: its sign-off configuration, the comparison's
# hash and the sized copy all name designs/lcosc_KIT.toml
COMMITTED_ONLY := design compare-sim compare compare-corners signoff test
ifneq ($(abspath $(DESIGN)),$(abspath $(COMMITTED)))
ifneq ($(filter $(COMMITTED_ONLY),$(MAKECMDGOALS)),)
$(error make $(filter $(COMMITTED_ONLY),$(MAKECMDGOALS)) reads $(COMMITTED) alone, not DESIGN=$(DESIGN))
endif
endif

.PHONY: venv gmid size design predict tank netlist layout check-layout check-rules check-symbol compare-sim compare \
        compare-corners signoff demo \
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
	cp $(SIZED) $(COMMITTED)

predict: venv $(TABLES)
	$(TOOL) predict --kit $(KIT) --design $(DESIGN)

tank: venv $(TABLES)
	$(TOOL) tank --kit $(KIT) --design $(DESIGN)

netlist: venv
	$(TOOL) netlist --kit $(KIT) --design $(DESIGN)

layout: venv
	$(TOOL) layout --kit $(KIT) --design $(DESIGN) --out $(GDS) --lef $(BUILD)/lef/lcosc_core.lef

# the own check of guard rings, centroids and dummies, on the GDS and its record
check-layout: venv
	$(TOOL) check-layout --kit $(KIT)

# the own LU.b and wide-metal spaces, which the kit file states for SG13G2 alone
check-rules: venv
	@bash -c 'TIMEFORMAT="check-rules $(KIT) time: %R s wall, %U s user, %S s system"; time $(TOOL) check-rules --kit $(KIT)'

# the symbol's testbench, netlisted by xschem and run at tt beside the steady bench
check-symbol: venv
	@bash -c 'TIMEFORMAT="check-symbol time: %R s wall, %U s user, %S s system"; time $(TOOL) check-symbol --kit sky130'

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
	$(TOOL) report --kit $(KIT) --design $(DESIGN)
	@echo
	$(TOOL) predict --kit $(KIT) --design $(DESIGN)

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
	$(MAKE) --no-print-directory check-symbol
	$(MAKE) --no-print-directory compare KIT=sky130
	$(MAKE) --no-print-directory predict KIT=sg13g2
	$(MAKE) --no-print-directory signoff KIT=sg13g2
	$(MAKE) --no-print-directory compare KIT=sg13g2
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	$(PY) -m pytest -q

clean:
	rm -rf build
