# Routed block

The proof block is the processing element of the billiard-ball model cellular automaton ("Reversibility for Efficient Computing", section 6.7.3), written in `tests/cases/bbmca_pe.v`. It computes S = (A + C)(B + D) and the four updates A' = S A + !S !A (C + B D) and their rotations, and passes A to D through two stages each, so the pass-through outputs come from real gates. The pass-through stage is instantiated in the RTL, because synthesis folds a pair of inverters into a wire and never chooses the larger inverters, the tie cell, scrl_aoi22_1 or scrl_nand2dr_1. ABC does not map onto a cell with two outputs at all, and says so in the synthesis log. A and B pass through scrl_inv_2 and scrl_inv_4, then A through a scrl_nand2_1 whose B is tied by scrl_tie_1 to HI and B through scrl_inv_1. C passes through scrl_inv_1 and then scrl_nand2dr_1, which takes (C_N, C) as its pair A, A_N and the tie cell's (HI, LO) as its pair B, B_N, so both pairs are complementary in every vector. Its outputs (C, C_N) feed a scrl_aoi22_1 whose A1 reads Y_N and B1 reads Y, with B2 tied low. D passes through scrl_inv_1 and a scrl_nor2_1 whose B is tied to LO. Synthesis chooses scrl_oai21_1 by itself. The block therefore uses every logic cell of the library.

`make block` maps the rest onto the library against the tt Liberty, gives every gate its logic level, and places and routes it with one row per level. The figures below come from `make block gatesim JOBS=4` and `signoff run signoff/scrl.toml --only routed` on the working tree that became commit 151681e (`build/block/bbmca_pe/report.txt`, `synth.stat`, the flow's log).

## Size

| item | value |
|---|---|
| gates | 37 (11 scrl_inv_1, 1 scrl_inv_2, 1 scrl_inv_4, 5 scrl_nand2_1, 10 scrl_nor2_1, 2 scrl_aoi21_1, 4 scrl_oai21_1, 1 scrl_aoi22_1, 1 scrl_nand2dr_1, 1 scrl_tie_1) |
| logic levels and rows | 6 |
| die | 70.08 x 32.56 um (2281.8 um2) |
| core | 60.48 x 24.42 um (1476.9 um2) |
| logic cell area | 480.6 um2, 32.5 % of the core |
| utilisation set for the widest row | 0.5 (`flow/config.mk`) |

With scrl_oai21_1 in the library, synthesis takes it for four gates, scrl_nand2_1 falls from 15 gates to 5, and the block needs six levels where it needed seven at commit 2a8058c, so one row and one clock pair fewer. scrl_nand2dr_1 adds one gate to row 2 and moves scrl_aoi22_1 to row 3, and the die is narrower than at commit 271828f (76.32 um) because the widest row by cell area is now row 2.

## Rows

Rows are counted from the bottom of the core, and row k carries PC_P_k and PC_N_k.

| row | orientation | inv_1 | inv_2 | inv_4 | nand2_1 | nor2_1 | aoi21_1 | oai21_1 | aoi22_1 | nand2dr_1 | tie_1 | tap_1 | fill_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | R0 | 6 | 1 | 1 | 0 | 2 | 0 | 0 | 0 | 0 | 1 | 6 | 59 |
| 2 | MX | 3 | 0 | 0 | 1 | 4 | 0 | 0 | 0 | 1 | 0 | 4 | 57 |
| 3 | R0 | 2 | 0 | 0 | 2 | 2 | 0 | 0 | 1 | 0 | 0 | 4 | 62 |
| 4 | MX | 0 | 0 | 0 | 0 | 2 | 0 | 2 | 0 | 0 | 0 | 4 | 80 |
| 5 | R0 | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 0 | 0 | 0 | 4 | 74 |
| 6 | MX | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 94 |

The tie cell has level 1 and sits in row 1. The outputs come from several rows. S and the pass-through outputs of A, B and D are driven from row 2, that of C from row 3, c_next and d_next from row 5, and a_next and b_next from row 6. Row 1 holds the inverter, one-site fill and inverter of design review R6 (g0, scrl_fill_1, g1).

The levels are unbalanced, so the upper rows are mostly fill. The core is as wide as the fullest level (row 1) needs, and every row takes that width. Gate-count balancing across rows is planned for the next release.

## Checks on the block

- `python -m scrl.bennett check` finds all 37 gates in the rows of their levels after placement.
- `python -m scrl.routedtracks` finds all 86 met3 and met4 signal wires of the routed DEF on the template's tracks. 24 jogs across the layers' directions, 84 vias and 55 router patches are counted and not held to a pitch. With scrl_oai21_1 in the library and before scrl_aoi22_1 was, one met3 wire of the block was off its track (design review R34).
- signoff's routed check: the block uses all twelve row cells as now drawn (491 instances with taps and fills), Magic and KLayout find no DRC violation, and LVS matches 184 devices (netgen merges the fingers of scrl_inv_2 and scrl_inv_4 into one device each).
- `make gatesim` passes 16 input vectors over 6 rows with 1568 checks. Both outputs of scrl_nand2dr_1 are monitored in row 2 through their loads in row 3.

The block's timing, antennas and density are not checked, as signoff notes.

## A block of your own

A block is a combinational Verilog module `NAME` in `tests/cases/NAME.v`. Two commands build and judge it:

```
make block gatesim BLOCK=NAME
signoff run signoff/scrl.toml -D block=NAME --only routed
```

`make block` synthesises the block against the tt Liberty, gives each gate its row, places and routes it, merges the GDS in `build/block/NAME/` and checks the met3 and met4 wires against the template's tracks. `make gatesim` runs the Bennett clock sequence over every input vector against the RTL, so it refuses a block of more than 16 input bits. signoff's routed check runs DRC and LVS on the result. It also expects the proof block to use every row cell, so its items `uses/CELL` fail for each cell that a block of your own leaves out, and for such a block only the `drc` and `lvs` items apply.

- Two names of ports, nets or instances that differ only by case are refused by the row tool, which names both, because the SPICE netlist that LVS compares folds case. The names that synthesis generates never clash this way.
- The inverter, fill, inverter row of design review R6 is placed where some level holds two scrl_inv_1. Otherwise the flow prints "no level of NAME holds two scrl_inv_1, so the inverter, fill, inverter row is left out" and goes on. `INV_FILL_INV=1` requires the row and `INV_FILL_INV=0` leaves it out.
- A constant on a gate input must come from scrl_tie_1, and every output must be driven by a gate, because the row tool gives no level to a constant or to an input wired straight to an output.

## Other blocks

`carry_lookahead` runs in every CI run beside `bbmca_pe`. Its ports (N0 to N3, G0 and G1) match the generated names n0 and g0 but for case, and no level holds two inverters. The other blocks are not run in CI. The runs below used `make block gatesim BLOCK=name JOBS=2` at commit 2a8058c (`make block` alone for the two blocks of 24 input bits), with up to six flows at once on the machine, then `signoff run signoff/scrl.toml -D block=name --only routed`.

| block | gates, levels | die (um) | `make block` | gate-level simulation | signoff routed |
|---|---|---|---|---|---|
| `carry_lookahead` | 4 (2 scrl_aoi21_1, 1 scrl_nand2_1, 1 scrl_inv_1), 3, no inverter pair | 33.60 x 20.35 | 18 wires on the tracks, 3 jogs, 14 vias and 7 patches; the row left out | 32 vectors, 736 checks | DRC clean in Magic and KLayout, LVS matches 25 devices |
| `ripple_adder4` | 44, 16 | 65.28 x 73.26 | 105 wires on the tracks, 37 jogs, 90 vias and 44 patches | 512 vectors, 40448 checks | DRC clean, LVS matches 175 devices |
| `majority5` | 18, 9 | 38.88 x 44.77 | 29 wires on the tracks, 13 jogs, 28 vias and 18 patches | 32 vectors, 928 checks | DRC clean, LVS matches 75 devices |
| `wide_block` | 200 in five levels of 40 | 291.84 x 28.49 | 1 of 699 wires off the tracks, a met4 wire of n1_28 at x = 129.600 um beside a strap | refused, 24 input bits | DRC clean, LVS matches 1043 devices |
| `unbalanced_block` | 153 in levels of 150, 2 and 1 | 986.88 x 20.35 | 2 of 702 wires off the tracks, a met4 wire of i[7] at x = 684.000 um and a met3 wire of n1_38 at y = 2.775 um | refused, 24 input bits | DRC clean, LVS matches 792 devices |
| `nand_and_aoi` | 2 on one level, no inverter pair | | runs to its well bias grid in `tests/test_flow.py`, in a core widened to 24.0 um for the straps | | |

signoff's `uses/CELL` items fail for every block but `bbmca_pe`, as above. Built at commit deccb2c with `INV_FILL_INV=0`, `carry_lookahead` failed signoff's routed LVS, with its net n0 beside the port N0 (design review R28). The GDS-based track check of that commit, run on the GDS of the runs above, stopped `ripple_adder4` and `majority5` on a via's pad at y = 5.550 um (design review R29).

The misses of `wide_block` and `unbalanced_block` are real met3 and met4 wires off their tracks, not pads or jogs, and are listed on `signoff/pending` as `plan:miss:wide_block` and `plan:miss:unbalanced_block` (design review R18). `wide_block` and `unbalanced_block` are written by `tests/cases/random_block.py` (`python3 random_block.py wide_block 40 40 40 40 40 --seed 1` and `python3 random_block.py unbalanced_block 150 2 1 --seed 2 --unbalanced`).

## Beside the kit

For scale only, the RTL of the central cells' block (at commit 879a49c, before the pass-through stage took the new cells), with the pass-through inverters taken as `sky130_fd_sc_hd__inv_1`, maps onto the kit's `sky130_fd_sc_hd` tt Liberty at 1.8 V, read in place, in 33 cells and 133.9 um2 of cell area, against our 437.6 um2. That figure comes from one Yosys run on 2026-12-20 with the mapping commands of `flow/synth.tcl`:

```
sed 's/scrl_inv_1/sky130_fd_sc_hd__inv_1/' tests/cases/bbmca_pe.v > bbmca_pe_hd.v
yosys -p "read_liberty -lib $LIB; read_verilog bbmca_pe_hd.v; synth -top bbmca_pe -flatten; \
  abc -script +strash;dch;map,-a;topo -liberty $LIB; opt_clean -purge; stat -liberty $LIB"
```

with `LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`. The kit's library has more functions to choose from (nor2, nor3, o21ai) and thin-oxide 1.8 V devices in a 2.72 um row. The kit's thick-oxide library is not on this machine, so no like-for-like figure is given.
