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

BLOCK ?= bbmca_pe
BLOCK_DIR := build/block/$(BLOCK)
include flow/config.mk

# A step that fails leaves no output behind, so make runs it again.
.DELETE_ON_ERROR:

.PHONY: all venv cells lef extract liberty verilog views invariants test check sizing split block gatesim datasheet corners \
  corners-report clean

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

# The template's invariants on every generated cell, read back from its GDS and LEF, and the
# switch-level check of every input state of each schematic
invariants: lef
	$(PY) -m scrl check --gds build/gds --lef build/lef
	$(PY) -m scrl stacks cells/*.cdl

# MODELS
# ngspice can't expand PDK_ROOT in a deck, so each corner's .lib line is written here.
build/models/%.spice: $(VENV)/installed
	mkdir -p $(@D)
	$(PY) -m scrl.spice --models $* > $@ || { rm -f $@; exit 1; }

# The decks take gmin and the tolerances from the sign-off configuration, where they are set once.
build/models/options.spice: $(CONFIG) $(VENV)/installed
	mkdir -p $(@D)
	$(PY) -m scrl.spice $(CONFIG) > $@ || { rm -f $@; exit 1; }

# BLOCK
# Synthesis, Bennett rows, placement and routing of tests/cases/$(BLOCK).v, one row per logic level
export TOP := $(BLOCK)
export BLOCK_DIR TECH_LEF CELL_LEFS UTILISATION MARGIN_SITES FILL_CELLS INV_FILL_INV STRAP_WIDTH STRAP_PITCH STRAP_START
export MIN_ROUTING_LAYER MAX_ROUTING_LAYER ROUTE_SEED
export TEMPLATE_TCL := build/block/template.tcl
export LIBERTY := $(BLOCK_LIBERTY)
OPENROAD := openroad -exit -no_init -threads $(JOBS)

build/block/template.tcl: template/row.toml src/scrl/flowvars.py src/scrl/template.py $(VENV)/installed
	$(PY) -m scrl.flowvars --out $@

$(BLOCK_DIR)/synth.json: tests/cases/$(BLOCK).v flow/synth.tcl $(BLOCK_LIBERTY)
	mkdir -p $(@D)
	RTL=$< OUT=$(@D) yosys -q -l $(@D)/synth.log -c flow/synth.tcl

$(BLOCK_DIR)/rows.tcl: $(BLOCK_DIR)/synth.json $(filter-out %/gatesim.py,$(wildcard src/scrl/bennett/*.py)) $(VENV)/installed
	$(PY) -m scrl.bennett rows --netlist $< --top $(BLOCK) --liberty $(BLOCK_LIBERTY) --out $(@D)

FLOW_INPUTS := build/block/template.tcl flow/common.tcl flow/config.mk $(CELL_LEFS)

$(BLOCK_DIR)/2_floorplan.odb: $(BLOCK_DIR)/rows.tcl flow/floorplan.tcl $(FLOW_INPUTS)
	$(OPENROAD) -log $(@D)/floorplan.log flow/floorplan.tcl

$(BLOCK_DIR)/3_place.odb: $(BLOCK_DIR)/2_floorplan.odb flow/place.tcl $(FLOW_INPUTS)
	$(OPENROAD) -log $(@D)/place.log flow/place.tcl
	$(PY) -m scrl.bennett check --rows $(@D)/rows.json --def $(@D)/3_place.def

$(BLOCK_DIR)/4_power.odb: $(BLOCK_DIR)/3_place.odb flow/power.tcl $(FLOW_INPUTS)
	$(OPENROAD) -log $(@D)/power.log flow/power.tcl

$(BLOCK_DIR)/6_final.odb: $(BLOCK_DIR)/4_power.odb flow/route.tcl $(FLOW_INPUTS)
	$(OPENROAD) -log $(@D)/route.log flow/route.tcl

# KLayout reads the LEF named in its technology file relative to the DEF's folder
$(BLOCK_DIR)/klayout.lyt: $(KLAYOUT_TECH) $(CELL_LEFS)
	mkdir -p $(@D)
	$(PY) $(FLOW_HOME)/util/generate_klayout_tech.py --template $< --output $@ \
	  --lef-files $(TECH_LEF) $(CELL_LEFS) --reference-dir $(@D)

block: cells $(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/klayout.lyt
	KLAYOUT_HOME=$(BLOCK_DIR)/klayout klayout -zz -rd design_name=$(BLOCK) -rd in_def=$(BLOCK_DIR)/6_final.def -rd in_files=build/gds/scrl.gds \
	  -rd seal_file= -rd tech_file=$(BLOCK_DIR)/klayout.lyt -rd layer_map= -rd out_file=$(BLOCK_DIR)/6_final.gds \
	  -r $(FLOW_HOME)/util/def2stream.py > $(BLOCK_DIR)/gds.log 2>&1 || { cat $(BLOCK_DIR)/gds.log; exit 1; }
	$(PY) -m scrl.routedtracks --def $(BLOCK_DIR)/6_final.def --top $(BLOCK)

# The Bennett clock sequence on the routed netlist, with the cells' Verilog models
gatesim: $(BLOCK_DIR)/6_final.odb
	$(PY) -m scrl.bennett gatesim --netlist $(BLOCK_DIR)/6_final_powered.v --rtl tests/cases/$(BLOCK).v \
	  --top $(BLOCK) --models cells --out $(BLOCK_DIR)/gatesim

# DATASHEET
# The charge-recovery benches at five ramps a decade, and the static bench, at each CI corner.
# signoff sim exits non-zero when a figure misses its limit, and the datasheet shows such figures,
# so only a bench without output stops the datasheet. fullscreen=1 makes each multi-input bench
# screen every input vector, where CI screens only the candidates committed in its deck, and
# scrl.datasheet fails when the worst vector of a level is not among them.
RECOVERY_BENCHES := recovery recovery_inv_2 recovery_inv_4 recovery_nand2 recovery_nor2 recovery_aoi21 recovery_oai21 \
  recovery_aoi22 recovery_nand2dr
datasheet: cells
	rm -rf build/datasheet
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $(RECOVERY_BENCHES) --corner $$corner --at perdecade=5 --at fullscreen=1 -j $(JOBS) \
	    --out build/datasheet/$$corner \
	    || echo "datasheet: signoff sim of the recovery benches at $$corner reported a failure"; \
	  $(SIGNOFF) sim $(CONFIG) static --corner $$corner --out build/datasheet/$${corner}_static \
	    || echo "datasheet: signoff sim of the static bench at $$corner reported a failure"; \
	done
	$(PY) -m scrl.datasheet --runs $(foreach corner,$(CORNERS),build/datasheet/$(corner) build/datasheet/$(corner)_static) \
	  --out doc/datasheet.md --plot doc/datasheet_energy.svg --corners doc/corners.csv --corners-plot doc/datasheet_corners.svg \
	  --run-name "make datasheet at commit $$(git describe --always --dirty) (signoff sim --at perdecade=5 --at fullscreen=1)"

# CORNERS
# The characteriser and signoff's models and spec checks at the nine points of signoff/corners.toml:
# tt, ss and ff at -40, 27 and 125 C and 3.3 V. Not run in CI. The Liberty of every corner goes to
# lib/. signoff's verdict is kept in build/corners/signoff.log, and corners-report then prints the
# points that miss a swing row, which must be the corners rows of signoff/pending.
CORNERS_CONFIG := signoff/corners.toml
NINE_CORNERS := tt_n40C tt tt_125C ss_n40C ss_027C ss ff_n40C ff_027C ff_125C
corners: extract lef
	rm -rf build/corners
	mkdir -p build/corners
	git describe --always --dirty > build/corners/commit
	$(PY) -m scrl.characterise cells --config $(CORNERS_CONFIG) --jobs $(JOBS) --out build/corners/lib \
	  --runs build/corners/characterise
	for corner in $(NINE_CORNERS); do \
	  $(PY) -m scrl.characterise merge --config $(CORNERS_CONFIG) --corner $$corner --dir build/corners/lib || exit 1; \
	done
	cp build/corners/lib/scrl__*.lib lib/
	$(SIGNOFF) run $(CORNERS_CONFIG) --only lock,logic,liberty,arcs,spec -j $(JOBS) > build/corners/signoff.log 2>&1; \
	  status=$$?; cat build/corners/signoff.log; \
	  $(MAKE) --no-print-directory corners-report || status=1; \
	  exit $$status

# The points that miss a swing row, the figures of each point for the datasheet, and the plot of
# scrl_inv_1 at tt and three temperatures, from the last run of make corners
corners-report: venv
	$(PY) -m scrl.corners --config $(CORNERS_CONFIG) --out build/signoff/corners --pending signoff/pending \
	  --csv doc/corners.csv --datasheet doc/datasheet.md --plot doc/datasheet_corners.svg \
	  --run-name "make corners at commit $$(cat build/corners/commit) (signoff run signoff/corners.toml --only lock,logic,liberty,arcs,spec)"

# CHECKS
test: venv
	$(PY) -m pytest -q

# The proof block, and a block of a user's kind whose ports differ from generated names only by case
CHECK_BLOCKS := bbmca_pe carry_lookahead

check: venv
	rm -rf build/gds build/lef build/extracted build/lib build/verilog build/block
	$(MAKE) test invariants verilog
	for block in $(CHECK_BLOCKS); do $(MAKE) block gatesim BLOCK=$$block || exit 1; done
	$(SIGNOFF) run $(CONFIG)

# SIZING
sizing: cells build/models/tt.spice build/models/options.spice
	$(SIGNOFF) extract $(CONFIG) scrl_inv_1
	ngspice -b benches/inv_delay.sp | grep -E '^(fall_ps|rise_ps|rise_over_fall) ='

# ENERGY SPLIT
# The recovery bench of scrl_inv_1 at tt 27 C from 100 ns to 3 us, with the energy of its last cycle
# split by source and by cell (design review R25)
split: cells build/models/tt.spice build/models/options.spice
	$(SIGNOFF) extract $(CONFIG) scrl_inv_1
	mkdir -p build/split
	ngspice -b benches/recovery_split.sp > build/split/split.log 2>&1
	$(PY) -m scrl.split --log build/split/split.log

clean:
	rm -rf build
