# oppositerail

Split-level charge-recovery (SCRL) standard cells for the sky130A process, built from the thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` in a 4.07 um row. Every logic cell is a static CMOS gate whose pull-up is fed from the power clock PC_P and whose pull-down is fed from PC_N. Each row has its own clock pair on two met2 tracks, and the met1 edge rails carry only the well bias (VNW at 3.3 V, VSUB at 0 V).

## Cells

| cell | function | width (um) | area (um2) |
|---|---|---|---|
| scrl_inv_1 | Y = !A | 1.44 | 5.8608 |
| scrl_inv_2 | Y = !A, two fingers | 2.40 | 9.768 |
| scrl_inv_4 | Y = !A, four fingers | 3.84 | 15.6288 |
| scrl_nand2_1 | Y = !(A & B) | 3.36 | 13.6752 |
| scrl_nor2_1 | Y = !(A \| B) | 3.36 | 13.6752 |
| scrl_aoi21_1 | Y = !((A1 & A2) \| B1) | 4.80 | 19.536 |
| scrl_oai21_1 | Y = !((A1 \| A2) & B1) | 4.80 | 19.536 |
| scrl_aoi22_1 | Y = !((A1 & A2) \| (B1 & B2)) | 8.64 | 35.1648 |
| scrl_nand2dr_1 | Y = !(A & B), Y_N = !(A_N \| B_N), on dual-rail inputs | 6.24 | 25.3968 |
| scrl_tie_1 | HI = 1, LO = 0 | 1.92 | 7.8144 |
| scrl_tap_1 | n-well tap to VNW, substrate tap to VSUB | 1.44 | 5.8608 |
| scrl_fill_1 | rails, clock tracks, well and implant bands | 0.48 | 1.9536 |

scrl_nand2_1, scrl_nor2_1, scrl_aoi21_1 and scrl_oai21_1 carry pass devices on their series stacks ("Reversibility for Efficient Computing", section 6.6.4), which makes them wider than a plain gate of the same function. No single pass device serves the stacks of scrl_aoi22_1, so it holds them through two inverters of its own, with 17 devices where a plain aoi22 has eight. scrl_nand2dr_1 takes each input with its complement and gives both outputs in one stage, so the next row receives a complementary pair without an inverter. Its inputs must be complementary, `(A ^ A_N) & (B ^ B_N)`, and the views and checks hold it to those states only. `doc/cells.md` gives the devices, the reasoning and the widths.

## Set-up

The machine needs the sky130A PDK under `PDK_ROOT`, `FLOW_HOME` pointing at OpenROAD-flow-scripts (for the kit's technology LEF, KLayout technology file and `def2stream.py`), Python 3.11 or newer, ngspice, Magic, Netgen, KLayout, Yosys, OpenROAD, Icarus Verilog and the sign-off command `signoff`. The Python packages are pinned in `pyproject.toml` and `constraints.txt` and go into `.venv`.

We use gdsfactory 9.45.0, the newest release that PyPI serves here.

Two commands cover a fresh clone:

```
make          # sets up .venv and builds the layouts and LEF views
make check    # tests, a rebuild of every view from source, the routed blocks, and signoff run signoff/scrl.toml
make datasheet  # the recovery and static benches at five ramps a decade, written to doc/datasheet.md
make corners    # Liberty and the benches at nine points, judged by signoff run signoff/corners.toml
```

`make` writes one GDS per cell to `build/gds/`, the merged library to `build/gds/scrl.gds`, extracts each cell with `signoff extract`, characterises it at tt and ss, copies the LEF, Liberty and Verilog views to `lef/`, `lib/` and `cells/`, and runs `scrl check` on every cell and `scrl stacks` on every schematic. `make sizing` prints the rise and fall delay of scrl_inv_1 into 10 fF at tt 27 C. `JOBS` sets the number of ngspice processes and OpenROAD threads (default: the number of cores).

## Liberty

The characteriser (`python -m scrl.characterise`, run by `make liberty`) simulates the netlist that `signoff extract` writes for each cell, with the kit's combined models and the `[spice]` options of `signoff/scrl.toml`, in the energized static state (PC_P at 3.3 V, PC_N at 0 V). Each cell and corner is one ngspice process with one thread in its own folder under `build/characterise/`, and a pool of `JOBS` workers shares the cores. Each writes `build/lib/CORNER/CELL.lib`, and make merges them into one library per corner. A transient that stops short of its end is run once more with half the print step, and the characteriser names the point in its line of the run (design review R40). CI characterises tt and ss, and `make corners` all nine:

| corner | process | temperature | PC_P | library |
|---|---|---|---|---|
| tt | tt | 27 C | 3.3 V | `lib/scrl__tt_027C_3v30.lib` |
| ss | ss | 125 C | 3.3 V | `lib/scrl__ss_125C_3v30.lib` |
| tt_n40C | tt | -40 C | 3.3 V | `lib/scrl__tt_n40C_3v30.lib` |
| tt_125C | tt | 125 C | 3.3 V | `lib/scrl__tt_125C_3v30.lib` |
| ss_n40C | ss | -40 C | 3.3 V | `lib/scrl__ss_n40C_3v30.lib` |
| ss_027C | ss | 27 C | 3.3 V | `lib/scrl__ss_027C_3v30.lib` |
| ff_n40C | ff | -40 C | 3.3 V | `lib/scrl__ff_n40C_3v30.lib` |
| ff_027C | ff | 27 C | 3.3 V | `lib/scrl__ff_027C_3v30.lib` |
| ff_125C | ff | 125 C | 3.3 V | `lib/scrl__ff_125C_3v30.lib` |

The tables are NLDM delay, transition and internal energy over 8 input slews (0.02 to 3 ns) and 8 loads (0.5 fF to 0.1 pF). The driver is a straight ramp, delays are taken at 50 % and slews from 20 % to 80 %. An arc whose input passes to the output in more than one state of the other inputs gets one timing group per state, with `when` and `sdf_cond`. Pin capacitance is the charge the driver gives over the swing, at 0.2 ns and 10 fF. Leakage is given for every input state. Internal energy is the energy from the supplies less leakage and, on a rising output, less the load's C V^2. PC_P and PC_N are the primary power and ground pg_pins, VNW and VSUB the n-well and p-well pg_pins.

A run fails, and writes no cell file, when ngspice stops, a measurement is missing or is no number, an output has not settled within 1 % of its rail before the next edge, or a static output is more than 10 % of the swing off the level that its function gives.

A cell with no inputs, such as scrl_tie_1, is only run at its operating point. Its Liberty group has the output pins with their functions, the area and the leakage, and no timing arcs. The operating point resolves supply power only down to the `abstol` of `[spice]` on each supply's current (6.6 fW with PC_P and VNW at 3.3 V). A leakage reading within that of zero, which is what a cell with no device off gives, is written as the resolution, an upper bound, and a reading further below zero fails the run.

The `specify` block of each Verilog model is written by `python -m scrl.specify` (run by `make verilog`) from the tt library, as the cell_rise and cell_fall entries at 0.2 ns and 10 fF. A cell without arcs, such as scrl_tie_1 or scrl_tap_1, gets no `specify` block.

`python -m scrl.libtable` prints the drive-strength table and the comparison with the kit's sky130_fd_sc_hd cells of `doc/cells.md` from the committed Liberty files and the kit's tt Liberty file, read in place under `PDK_ROOT`. It interpolates bilinearly inside each table and stops with exit 2 on a point outside a table, a missing or unreadable file or table, or a central cell that is in none of our files. A cell that is not in a file yet gets a dash and a note.

## Cell invariants

`scrl check` (run by `make invariants`, which `make` and `make check` call) reads each generated GDS and LEF back and checks the row template's invariants. A failure names the cell, the rule and the place in um, and the command exits 1. A missing or unreadable GDS or LEF stops it with exit 2.

| rule | what must hold |
|---|---|
| grid | boundary at the origin, one row high and a whole number of sites wide, with every vertex on the template's grid |
| devices | every gate (poly over diffusion) is a rectangle under hvi with a source and a drain, and L and W are at least the template's device minimums |
| pins | each li1 signal pin holds an mcon on a crossing of an li1 track and a met1 track; VNW and VSUB are the full-width met1 rails, PC_P and PC_N the full-width met2 clock tracks, and no power clock is on met1 |
| lef | the LEF size and every pin's rectangles equal the layout's boundary and pin shapes |
| clocks | traced through licon, li1, mcon and vias: every pfet reaches PC_P and every nfet PC_N through devices of its own kind, no source or drain reaches an edge rail, and no clock is joined to a rail or to the other clock |
| bands | at both side edges, psdm, nsdm and hvntm span exactly the template's bands, the n-well its well span and hvi the full height |
| hvntm | hvntm encloses thick-oxide n+ diffusion by the template's hvntm enclosure, with a band that reaches a side edge taken to continue into the neighbour, which the bands rule makes true |
| hvi | hvi encloses every diffusion and tap by the template's hvi enclosure (0.18 um, diff/tap.22), with hvi taken to end at the top and bottom edges, where a block's first and last rows end, and to continue past a side edge, because the flow fills every row from end cap to end cap |

The hvntm and hvi rules are checked here because neither DRC deck checks them. The other rules overlap signoff's drc, lvs and lef checks in part, and are kept because the template states them as invariants of every cell.

`make invariants` also runs `scrl stacks cells/*.cdl`, which checks every input state of each schematic at switch level in the energized state. It reports an inner node or output that is held only through a device of the wrong kind, a state that joins PC_P to PC_N, and an output whose level differs from the cell's function in `scrl.cells.FUNCTIONS`, and exits 1 on a finding and 2 on a schematic it can't read. `doc/cells.md` ("Series stacks and pass devices") describes it.

## Bennett rows and the block

A block is placed with one row per logic level, and each row has its own clock pair, PC_P_k and PC_N_k, so the rows are energized in level order and relaxed in reverse order. `make block` takes `tests/cases/$(BLOCK).v` (default `bbmca_pe`, the BBMCA processing element of "Reversibility for Efficient Computing", section 6.7.3) from RTL to a routed GDS in `build/block/$(BLOCK)/`. `make check` builds `bbmca_pe` and `carry_lookahead`, a small block whose ports differ from the generated names only by case. `doc/block.md` describes the routed blocks and how to run a block of your own.

| step | tool | script | output |
|---|---|---|---|
| synthesis against the tt Liberty | Yosys | `flow/synth.tcl` | `synth.json`, `synth.v` |
| levels, rows and their order | `python -m scrl.bennett rows` | `src/scrl/bennett/` | `rows.json`, `rows.tcl` |
| floorplan, tracks, taps and end caps, clock pins, signal pins | OpenROAD | `flow/floorplan.tcl` | `2_floorplan.odb` |
| placement in the rows | OpenROAD | `flow/place.tcl` | `3_place.odb`, `3_place.def` |
| placed-row check | `python -m scrl.bennett check` | | |
| fill, clock nets, well bias grid | OpenROAD | `flow/power.tcl` | `4_power.odb` |
| routing on met1 to met4 | OpenROAD | `flow/route.tcl` | `6_final.odb`, `6_final.def`, `6_final_powered.v`, `report.txt` |
| GDS merged from the cells' layouts | KLayout, the flow's `def2stream.py` | | `6_final.gds` |
| met3 and met4 wires of the routed DEF on the template's tracks | `python -m scrl.routedtracks` | | |

Synthesis maps with an ABC script built on `map`, because the default `abc -liberty` script crashes in ABC's `&nf` mapper on a library without a buffer. The row tool gives primary inputs level 0 and each gate one more than its deepest driver, and a cell with no inputs level 1. It refuses a combinational loop, an unknown cell, a constant on an input or an output, an undriven input, an output wired straight to an input, a net with two drivers and two names of ports, nets or instances that differ only by case, which the SPICE netlist of LVS can't tell apart. Synthesis names the gates and nets it creates with the prefixes g and n, lengthened with underscores until no name of the design matches them but for case. It orders the gates of each row by the mean place of their drivers below and their loads above.

OpenROAD's global placer diverged on one-row regions in our trials (GPL-0305 at some densities and not at others), so the flow does not use it. Each level's gates are spread along their row in the row tool's order, OpenROAD's detailed placement legalises them inside a region over the row, and `improve_placement` swaps neighbours to shorten the wires. Where a level holds two scrl_inv_1, two of them are fixed one site apart, and the flow fails unless exactly one `scrl_fill_1` lies between them after fill. A block without such a level is built without this row, and the flow prints that the row is left out. `INV_FILL_INV` in `flow/config.mk` is 1 for `bbmca_pe`, so the proof block fails without the row, and `INV_FILL_INV=0` leaves the row out of any block.

The clock tracks of abutted cells, taps and fills form one PC_P and one PC_N line per row. Each pair is a pair of special nets with its own pins on met2 at the left edge of the die. VNW and VSUB are joined by met1 followpins and met4 straps with pins on met4. Signal pins are on met3 and met4, because the clock tracks cut met2 in every row.

`make gatesim` simulates the routed, powered netlist in Icarus with the cells' Verilog models and a Bennett clock sequence, over every input vector, against the RTL. Each output must be X while its driver's row is relaxed and equal the RTL while that row is energized, and a monitor on each row fails when an input of the row is X or changes between the start of its split and the end of its merge. The row of each gate is read from the clock nets of the routed netlist. A block of more than 16 input bits is refused, because every input vector is simulated.

`python -m scrl.routedtracks` reads the routed DEF. A met3 or met4 segment along its layer's direction is a wire and must be centred on a track of that layer. Jogs across the direction, vias and the router's RECT patches are counted and not held to a pitch.

## Charge-recovery bench

The energy of a cell is measured in the test circuit of "Adiabatic CMOS: Limits of Reversible Energy Recovery and First Steps for Design Automation", section 4.1: the driven cell, a relaxed load of the same cell with every input tied to the driven output, and a relaxed load-of-load (the same cell for the inverters, scrl_inv_1 for the multi-input cells), with the inputs held by sources. A "1" cycle takes the output from null to "1" and back, a "0" cycle to "0" and back, and E_cycle = E1 + E0. Each cell has its own deck, run by signoff as a bench on the extracted netlists at every corner of `signoff/scrl.limits.toml`.

| bench | deck | cell | what it prints |
|---|---|---|---|
| recovery | `benches/recovery.sp` | scrl_inv_1 | the sweep, minimum-energy ramp, swing, cycle drift, gmin shift, triode slope, cross-check, noise floor, static cycle energy and saving |
| recovery_inv_2, recovery_inv_4 | `benches/recovery_inv_2.sp`, `benches/recovery_inv_4.sp` | scrl_inv_2, scrl_inv_4 | the same figures but the cross-check, noise floor and saving |
| recovery_nand2 | `benches/recovery_nand2.sp` | scrl_nand2_1 | the sweep of the worst vector of each output level, with the same figures but the cross-check, noise floor and saving |
| recovery_nor2 | `benches/recovery_nor2.sp` | scrl_nor2_1 | as recovery_nand2 |
| recovery_aoi21 | `benches/recovery_aoi21.sp` | scrl_aoi21_1 | as recovery_nand2 |
| recovery_oai21 | `benches/recovery_oai21.sp` | scrl_oai21_1 | as recovery_nand2 |
| recovery_aoi22 | `benches/recovery_aoi22.sp` | scrl_aoi22_1 | as recovery_nand2 |
| static | `benches/static.sp` | scrl_inv_1 and `sky130_fd_sc_hd__inv_1` | 12-stage FO1 chain and 11-stage ring oscillator of each, energized statically (the kit's inverter at 1.8 V): stage delay, edge rate, ring frequency, energy per transition |

scrl_tie_1 has no recovery bench. It has no input, and each of its outputs follows its clock through one device whose gate sits on a rail, the same path as that of scrl_inv_1 with its input held at "0" (HI) or "1" (LO). No bench of the tie itself has been run.

The recovery decks share their sources, `benches/recovery_circuit.inc`, and their control section, `benches/recovery_sweep.inc`. ngspice cannot select parts of a deck with `.if` when the deck reads the kit's models (the kit's capacitor and resistor files then report undefined parameters), so each cell has a deck of its own. signoff reads `sky130_fd_sc_hd__inv_1` from the kit's layout, extracted like our cells, in place of the kit's netlist.

The power clocks are linear ramps with parabolic ends over the first and last tenth of t_r, sampled at 100 breakpoints, so the step inside a ramp stays under t_r/100 while the 5 ns holds are stepped freely. A point runs an energized lead-in and three identical cycles, and the energy of the last cycle is integrated from every source of the circuit. A point is closed when every node returns within 0.1 mV over the last cycle and the last two cycles agree within 1 %. The nodes of the relaxed cells float, with leakage as their only path, so the operating point does not settle them. They are forced at time zero, to null or to where the last closed point of the same level left them, and when a point does not close, the bench searches for the start of each node that gives no drift over the last cycle (up to eight attempts). Refused points are printed and never used.

The sweep runs from 10 ps to 100 us at two ramps a decade in CI (`perdecade=5` in `make datasheet`), then four ramps a quarter and an eighth of a grid step either side of the lowest closed point, and two ramps a half and three quarters of a grid step under a tenth of it, so that the slope window holds points where it spans under a decade. A minimum is accepted only when closed points on both sides of it are higher. If they are not closed, the bench runs six cycles at them, and if the minimum is still not bracketed the bench prints an error and fails. Multi-input cells screen their input vectors at 10 ns, 1 us and 10 us, and only the worst screened vector of each output level, by energy at 1 us, is swept. Each bench runs in one ngspice session with one thread.

In CI a multi-input deck screens only the candidate vectors it commits beside `levels` (`candidates1` and `candidates0`), which are the worst vectors that a full screen found at tt and ss, and its comment names that run. The swing and null figures of CI then come from the candidates and the swept vectors alone. `make datasheet` sets the deck parameter `fullscreen=1`, so that every vector is screened, and `python -m scrl.datasheet` prints the worst vector of each level for every bench and corner. It exits 1, naming the bench, corner, level and vector, when one of them is not among the deck's candidates, and then writes no datasheet. A deck without candidates, such as an inverter's, screens every vector in both.

`python -m scrl.recovery post` reads the session's records and prints the figures. The triode estimate of "Reversibility for Efficient Computing", section 6.6.2, uses k and V_dr fitted to a slow current ramp drawn through the on path of the driver with its clocks at mid-ramp, and C_L from the charge the on clock passes in a split at 10 ns. `slope_error` compares the log-log slopes of the simulated and estimated energy from 10 RC to a tenth of the minimum-energy ramp. The cross-check sums, step by step, the charge each clock of the inverter passes times the voltage across its device, against the source integral at 10 ns.

Settings that differ from `[spice]` of `signoff/scrl.toml`, and their reasons, are printed with every point:

| setting | value | reason |
|---|---|---|
| reltol | 1e-7, or 1e-6 under 1 ns | at 1e-5, E0 of scrl_inv_1 at 1 us came out four times too high; at 1e-7 the multi-input benches stopped with "timestep too small" at 1 to 32 ps |
| trtol | 1 | at 7 the ss 125 C inverter run stopped at a 32 ps ramp |
| chgtol | 1e-16, set by each deck, and 1e-17 for scrl_nor2_1 | at 1e-16 the scrl_nor2_1 run at tt 27 C stopped with "timestep too small" in the merge of a 10 ns ramp, and at 1e-17 the scrl_aoi21_1 run at tt 27 C and the scrl_inv_4 run at ss 125 C did (design review R27) |
| 100 ohm in series with each input source | | with ideal sources on the gates the input branch currents stopped ngspice at the fastest ramps |
| lowered gmin | 1e-18 S | a thousandth of the configured 1e-15 S, for `gmin_shift_pct` |

The static bench was checked once against second estimates, in runs outside CI. Its ring stage delay agrees with its chain stage delay within 0.02 % for both libraries at tt and ss. The energy per transition of a middle stage of the scrl_inv_1 chain (30.1 fJ at tt) lies between C V^2/2 with C from the charge PC_P passes in a rising edge (35.7 fJ, high because the gate-to-clock charge of the stage returns each cycle) and with C from an AC run at the node (25.1 fJ).

`make datasheet` runs the recovery benches and the static bench at five ramps a decade at tt and ss and writes `doc/datasheet.md` and `doc/datasheet_energy.svg` with `python -m scrl.datasheet`.

`make split` runs `benches/recovery_split.sp`, the recovery circuit of scrl_inv_1 at tt 27 C at four ramps from 100 ns to 3 us, with the last cycle's energy split by source and by cell, and `python -m scrl.split` prints the shares and the fixed part of a fit E = A/t + B (design review R25).

## Corners

`make corners` characterises every cell at tt, ss and ff, each at -40, 27 and 125 C and 3.3 V, copies the nine libraries to `lib/`, and runs `signoff run signoff/corners.toml --only lock,logic,liberty,arcs,spec`. That configuration includes `signoff/scrl.toml`, and so the specification's limits, and adds the seven corners beyond the two of CI with their Liberty. At those seven every multi-input bench screens all its input vectors (`fullscreen=1`), because the committed candidates were found at tt and ss. The drawn checks, the routed block, the rebuilt views and the planted faults do not depend on the corner and stay with `signoff/scrl.toml`. CI does not run `make corners`. The architecture calls this configuration `signoff/scrl-corners.toml`; ours is `signoff/corners.toml`, so signoff names its run `corners`, and its misses stand on `signoff/pending` under the locked key `corners`. The architecture asks for five ramps a decade in `make corners`; all nine points run the sweep of CI, two ramps a decade plus four refining the minimum, so that the run fits in a few hours on six cores (`doc/ci_budget.md` gives its time).

After signoff, `python -m scrl.corners` (`make corners-report`) prints every point that misses a swing row (`swing_high`, `swing_low`, `null_residual` and their rows for each cell) and exits 1 unless each missed row is on `signoff/pending` as `corners:spec:ROW`, with a reason that names every missed corner, and no such row stands without a miss. It writes the figures of each point to `doc/corners.csv`, the plot of scrl_inv_1 at tt and three temperatures to `doc/datasheet_corners.svg`, and the section "Nine points" of `doc/datasheet.md`. `make datasheet` keeps that section, from `doc/corners.csv`. The committed figures come from `make corners` at commit 1048f1a; its misses are the `corners` rows of `signoff/pending` (design review R42). Because `--only` leaves the drawn checks, the routed block, the rebuilt views and the faults to CI, the best verdict of this run is SIGNOFF PARTIAL, with spec OPEN while misses stand on the list.

## Sign-off

The library is judged by `signoff`, the machine's sign-off command, which the project needs installed. It is configured in `signoff/scrl.toml`, which also lists the planted faults (patches under `tests/faults/`) that signoff applies to a copy of the project and that must each fail a check. The specification's corners and limits are in `signoff/scrl.limits.toml`, which is locked, and open items are in `signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, and that is the expected verdict until the list is empty.

| planted fault | patch | must fail |
|---|---|---|
| PC_N via stack of scrl_inv_1 removed | `clock_via_stack_removed.patch` | lvs |
| first nfet finger drawn at L 0.495 um | `finger_under_min_length.patch` | drc (Magic's poly.13), and `scrl check` |
| scrl_inv_1, and with its sizes scrl_inv_2 and scrl_inv_4, ask the FET PCell for L 0.495 um | `inv_asks_short_length.patch` | the PCell's refusal, printed by `make invariants` |
| pfet source of scrl_inv_1 tied to the VNW rail | `pc_p_on_edge_rail.patch` | lvs, and `scrl check` |
| A1 and B1 swapped in the scrl_aoi21_1 generator | `aoi21_a1_b1_swapped.patch` | lvs |
| the row tool puts one gate a row below its level | `gate_one_row_low.patch` | `make gatesim` |
| the gate-level simulation relaxes the rows in level order | `bennett_relax_in_level_order.patch` | `make gatesim` |

The other patches under `tests/faults/` are applied by pytest to copies. Seven remove pass devices from a schematic, all or some of them. `tests/test_inner_node.py` shows the inner nodes stopping short without them, and `tests/test_stacks.py` holds `scrl stacks` to the weak node and state of each. `recovery_e1_e0_swapped.patch` swaps E1 and E0 where `scrl.recovery` reads the source integrals, for `tests/test_recovery.py`, which sees the cross-check ratio rise past its limit. It has no signoff entry, because the cross-check already misses its limit at ss 125 C (`signoff/pending`), so the patch could not turn a passing item into a failing one.

## Layout

| path | contents |
|---|---|
| `template/row.toml` | the row template: height, site, tracks, rails, clock tracks, bands and the kit rules the generators use |
| `src/scrl/` | layer map and cross-sections, PCells, cell generators, the LEF writer, `scrl check`, `scrl stacks`, the characteriser (`characterise/`), the specify writer, the row tool and gate-level simulation (`bennett/`), the flow's template numbers and track check, the recovery bench's post-processing (`recovery.py`, `triode.py`), datasheet (`datasheet.py`), nine-point report (`corners.py`) and energy split (`split.py`), and the Liberty tables of `doc/cells.md` (`libtable.py`) |
| `benches/` | the charge-recovery decks and their shared sweep, the static bench, `inv_delay.sp` for `make sizing` and `recovery_split.sp` for `make split` |
| `cells/` | CDL schematics and Verilog models, written from each cell's function; the specify blocks are generated |
| `lef/`, `lib/` | generated LEF and Liberty, committed |
| `flow/` | Yosys and OpenROAD scripts of the block flow and their settings (`config.mk`) |
| `signoff/` | sign-off configurations of CI (`scrl.toml`) and of the nine points (`corners.toml`), locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` our own test inputs and blocks, `tests/faults/` planted patches |
| `doc/` | cell notes, block notes, the generated energy datasheet, design review and CI budget |
