# Routed block of the central cells

The proof block is the processing element of the billiard-ball model cellular automaton ("Reversibility for Efficient Computing", section 6.7.3), written in `tests/cases/bbmca_pe.v`. It computes S = (A + C)(B + D) and the four updates A' = S A + !S !A (C + B D) and their rotations, and passes A to D through two inverters each, so the pass-through outputs come from a real stage. The inverters of the pass-through stage are instantiated in the RTL, because synthesis folds a pair of inverters into a wire.

`make block` maps it onto scrl_inv_1, scrl_nand2_1 and scrl_aoi21_1 against the tt Liberty, gives every gate its logic level, and places and routes it with one row per level. The figures below come from the CI run at commit 879a49c on a fresh clone (`build/block/bbmca_pe/report.txt`, `synth.stat` and signoff's `report.json` of that run).

## Size

| item | value |
|---|---|
| gates | 39 (16 scrl_inv_1, 18 scrl_nand2_1, 5 scrl_aoi21_1) |
| logic levels and rows | 7 |
| die | 60.00 x 36.63 um (2197.8 um2) |
| core | 50.40 x 28.49 um (1435.9 um2) |
| logic cell area | 437.6 um2, 30.5 % of the core |
| utilisation set for the widest row | 0.5 (`flow/config.mk`) |

## Rows

Rows are counted from the bottom of the core, and row k carries PC_P_k and PC_N_k.

| row | orientation | scrl_inv_1 | scrl_nand2_1 | scrl_aoi21_1 | scrl_tap_1 | scrl_fill_1 |
|---|---|---|---|---|---|---|
| 1 | R0 | 8 | 2 | 0 | 5 | 52 |
| 2 | MX | 6 | 4 | 0 | 3 | 50 |
| 3 | R0 | 2 | 4 | 0 | 4 | 59 |
| 4 | MX | 0 | 2 | 3 | 3 | 52 |
| 5 | R0 | 0 | 2 | 2 | 4 | 59 |
| 6 | MX | 0 | 2 | 0 | 3 | 82 |
| 7 | R0 | 0 | 2 | 0 | 5 | 76 |

The outputs come from several rows. S is driven from row 4, c_next and d_next from row 5, a_next and b_next from row 7, and the pass-through outputs from row 2. Row 1 holds the inverter, one-site fill and inverter of design review R6 (g0, scrl_fill_1, g1).

The levels are unbalanced, so the upper rows are mostly fill. The core is as wide as the fullest level (row 1) needs, and every row takes that width. Gate-count balancing across rows is planned for the next release.

## Checks on the block

- `python -m scrl.bennett check` finds all 39 gates in the rows of their levels after placement.
- `python -m scrl.routedtracks` finds all 127 met3 and met4 signal wires on the template's tracks. 32 short jogs across the layers' directions are counted and not held to a pitch. The met4 straps of VNW and VSUB are centred on met4 tracks, at x = 12.72 um and every 14.4 um after.
- signoff's routed check: the block uses all five row cells as now drawn (496 instances with taps and fills), Magic and KLayout find no DRC violation, and LVS matches 167 devices.
- `make gatesim` passes 16 input vectors over 7 rows with 1520 checks.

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

For scale only, the same RTL with the pass-through inverters taken as `sky130_fd_sc_hd__inv_1` maps onto the kit's `sky130_fd_sc_hd` tt Liberty at 1.8 V, read in place, in 33 cells and 133.9 um2 of cell area, against our 437.6 um2. That figure comes from one Yosys run on 2026-12-20 with the mapping commands of `flow/synth.tcl`:

```
sed 's/scrl_inv_1/sky130_fd_sc_hd__inv_1/' tests/cases/bbmca_pe.v > bbmca_pe_hd.v
yosys -p "read_liberty -lib $LIB; read_verilog bbmca_pe_hd.v; synth -top bbmca_pe -flatten; \
  abc -script +strash;dch;map,-a;topo -liberty $LIB; opt_clean -purge; stat -liberty $LIB"
```

with `LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`. The kit's library has more functions to choose from (nor2, nor3, o21ai) and thin-oxide 1.8 V devices in a 2.72 um row. The kit's thick-oxide library is not on this machine, so no like-for-like figure is given.
