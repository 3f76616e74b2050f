PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/scrl.toml
CORNERS := tt ss
TYPICAL := scrl__tt_027C_3v30
JOBS ?= $(shell nproc)

# gdsfactory imports matplotlib, whose font cache would otherwise go to HOME
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv cells lef extract liberty verilog views invariants test check sizing clean

all: views invariants

# SET-UP
$(VENV)/installed: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

venv: $(VENV)/installed

# LAYOUT AND VIEWS
cells: venv
	$(PY) -m scrl.build gds --out build/gds

lef: cells
	$(PY) -m scrl.build lef --gds build/gds --cdl cells --out build/lef

# CHARACTERISATION
# signoff extract writes the netlists that the characteriser and signoff's arcs check both simulate.
extract: cells
	$(SIGNOFF) extract $(CONFIG)

liberty: extract lef
	rm -rf build/lib
	$(PY) -m scrl.characterise cells --config $(CONFIG) --jobs $(JOBS)
	for corner in $(CORNERS); do $(PY) -m scrl.characterise merge --config $(CONFIG) --corner $$corner || exit 1; done

verilog: liberty
	$(PY) -m scrl.specify --lib build/lib/$(TYPICAL).lib --source lib/$(TYPICAL).lib --models cells --out build/verilog

views: lef liberty verilog
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp build/lib/scrl__*.lib lib/
	cp build/verilog/*.v cells/

# The template's invariants on every generated cell, read back from its GDS and LEF
invariants: lef
	$(PY) -m scrl check --gds build/gds --lef build/lef

# MODELS
# ngspice can't expand PDK_ROOT in a deck, so each corner's .lib line is written here.
build/models/%.spice: $(VENV)/installed
	mkdir -p $(@D)
	$(PY) -m scrl.spice --models $* > $@ || { rm -f $@; exit 1; }

# The decks take gmin and the tolerances from the sign-off configuration, where they are set once.
build/models/options.spice: $(CONFIG) $(VENV)/installed
	mkdir -p $(@D)
	$(PY) -m scrl.spice $(CONFIG) > $@ || { rm -f $@; exit 1; }

# CHECKS
test: venv
	$(PY) -m pytest -q

check: venv
	rm -rf build/gds build/lef build/extracted build/lib build/verilog
	$(MAKE) test invariants verilog
	$(SIGNOFF) run $(CONFIG)

# SIZING
sizing: cells build/models/tt.spice build/models/options.spice
	$(SIGNOFF) extract $(CONFIG) scrl_inv_1
	ngspice -b benches/inv_delay.sp | grep -E '^(fall_ps|rise_ps|rise_over_fall) ='

clean:
	rm -rf build
