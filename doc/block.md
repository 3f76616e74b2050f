# Routed block

The proof block is the processing element of the billiard-ball model cellular automaton ("Reversibility for Efficient Computing", section 6.7.3), written in `tests/cases/bbmca_pe.v`. It computes S = (A + C)(B + D) and the four updates A' = S A + !S !A (C + B D) and their rotations, and passes A to D through two stages each, so the pass-through outputs come from real gates. The pass-through stage is instantiated in the RTL, because synthesis folds a pair of inverters into a wire and never chooses the larger inverters or the tie cell. A and B pass through scrl_inv_2 and scrl_inv_4 and then scrl_inv_1, and C and D through scrl_inv_1 and then a scrl_nand2_1 and a scrl_nor2_1 whose second input is tied by scrl_tie_1 to HI and LO. The block therefore uses every logic cell of the library.

`make block` maps the rest onto the library against the tt Liberty, gives every gate its logic level, and places and routes it with one row per level. The figures below come from `make block gatesim JOBS=4` at commit 2fc6ba8 (`build/block/bbmca_pe/report.txt`, `synth.stat`, the flow's log) and `signoff run signoff/scrl.toml --only routed` on its result.

## Size

| item | value |
|---|---|
| gates | 42 (14 scrl_inv_1, 1 scrl_inv_2, 1 scrl_inv_4, 15 scrl_nand2_1, 8 scrl_nor2_1, 2 scrl_aoi21_1, 1 scrl_tie_1) |
| logic levels and rows | 7 |
| die | 62.88 x 36.63 um (2303.3 um2) |
| core | 53.28 x 28.49 um (1518.0 um2) |
| logic cell area | 468.9 um2, 30.9 % of the core |
| utilisation set for the widest row | 0.5 (`flow/config.mk`) |

With scrl_nor2_1 in the library, synthesis chooses it for seven gates (the driver of S among them), and the block has two scrl_aoi21_1 where the block of the central cells alone had five.

## Rows

Rows are counted from the bottom of the core, and row k carries PC_P_k and PC_N_k.

| row | orientation | inv_1 | inv_2 | inv_4 | nand2_1 | nor2_1 | aoi21_1 | tie_1 | tap_1 | fill_1 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | R0 | 6 | 1 | 1 | 0 | 2 | 0 | 1 | 5 | 47 |
| 2 | MX | 4 | 0 | 0 | 1 | 4 | 0 | 0 | 3 | 55 |
| 3 | R0 | 2 | 0 | 0 | 4 | 2 | 0 | 0 | 4 | 51 |
| 4 | MX | 2 | 0 | 0 | 2 | 0 | 0 | 0 | 3 | 82 |
| 5 | R0 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 4 | 71 |
| 6 | MX | 0 | 0 | 0 | 2 | 0 | 2 | 0 | 3 | 68 |
| 7 | R0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 5 | 82 |

The tie cell has level 1 and sits in row 1. The outputs come from several rows. S and the four pass-through outputs are driven from row 2, c_next and d_next from row 6, and a_next and b_next from row 7. Row 1 holds the inverter, one-site fill and inverter of design review R6 (g0, scrl_fill_1, g1).

The levels are unbalanced, so the upper rows are mostly fill. The core is as wide as the fullest level (row 1) needs, and every row takes that width. Gate-count balancing across rows is planned for the next release.

## Checks on the block

- `python -m scrl.bennett check` finds all 42 gates in the rows of their levels after placement.
- `python -m scrl.routedtracks` finds all 135 met3 and met4 signal wires on the template's tracks. 42 short jogs across the layers' directions are counted and not held to a pitch.
- signoff's routed check: the block uses all nine row cells as now drawn (525 instances with taps and fills), Magic and KLayout find no DRC violation, and LVS matches 167 devices (netgen merges the fingers of scrl_inv_2 and scrl_inv_4 into one device each).
- `make gatesim` passes 16 input vectors over 7 rows with 1552 checks.

The block's timing, antennas and density are not checked, as signoff notes.

## Other blocks

`make block BLOCK=name` runs any block of `tests/cases/`. These runs used two OpenROAD threads at commit 9715603.

| block | gates and levels | result |
|---|---|---|
| `nand_and_aoi` | 2 on one level, no two inverters | runs to its well bias grid in `tests/test_flow.py` with `INV_FILL_INV=0`, in a core widened to 24.0 um for the straps |
| `wide_block` | 200 in five levels of 40 | routes with no violation, then `python -m scrl.routedtracks` finds 1 of 952 wires off the tracks (a met4 wire of n1_28 at x = 129.600 um). Listed miss, not run in CI |
| `unbalanced_block` | 153 in levels of 150, 2 and 1 | routes with no violation in a core 977 um wide, then `python -m scrl.routedtracks` finds 9 of 928 wires off the tracks (seven met3 wires at y = 5.550 and 5.735 um among them). Listed miss, not run in CI |

`wide_block` and `unbalanced_block` are written by `tests/cases/random_block.py` (`python3 random_block.py wide_block 40 40 40 40 40 --seed 1` and `python3 random_block.py unbalanced_block 150 2 1 --seed 2 --unbalanced`). The gate-level simulation refuses both, because they have 24 input bits and it runs every input vector up to 16.

## Beside the kit

For scale only, the RTL of the central cells' block (at commit 879a49c, before the pass-through stage took the new cells), with the pass-through inverters taken as `sky130_fd_sc_hd__inv_1`, maps onto the kit's `sky130_fd_sc_hd` tt Liberty at 1.8 V, read in place, in 33 cells and 133.9 um2 of cell area, against our 437.6 um2. That figure comes from one Yosys run on 2026-12-20 with the mapping commands of `flow/synth.tcl`:

```
sed 's/scrl_inv_1/sky130_fd_sc_hd__inv_1/' tests/cases/bbmca_pe.v > bbmca_pe_hd.v
yosys -p "read_liberty -lib $LIB; read_verilog bbmca_pe_hd.v; synth -top bbmca_pe -flatten; \
  abc -script +strash;dch;map,-a;topo -liberty $LIB; opt_clean -purge; stat -liberty $LIB"
```

with `LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`. The kit's library has more functions to choose from (nor2, nor3, o21ai) and thin-oxide 1.8 V devices in a 2.72 um row. The kit's thick-oxide library is not on this machine, so no like-for-like figure is given.
