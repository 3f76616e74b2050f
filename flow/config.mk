# Settings of the block flow, read by the Makefile
TECH_LEF = $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
KLAYOUT_TECH = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
CELL_LEFS = lef/unitscrl.lef lef/scrl.lef
BLOCK_LIBERTY = lib/$(TYPICAL).lib

UTILISATION = 0.5
MARGIN_SITES = 10
FILL_CELLS = scrl_fill_1
# Two inverters of one level fixed one site apart (design review R6). The proof block must hold
# them (1), other blocks get them where a level has two scrl_inv_1 (auto), and 0 leaves them out.
INV_FILL_INV_BLOCKS = bbmca_pe
INV_FILL_INV = $(if $(filter $(BLOCK),$(INV_FILL_INV_BLOCKS)),1,auto)
STRAP_WIDTH = 1.6
STRAP_PITCH = 28.8
STRAP_START = 7.0
MIN_ROUTING_LAYER = met1
MAX_ROUTING_LAYER = met4
ROUTE_SEED = 1
