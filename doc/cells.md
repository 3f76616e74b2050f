# Cell notes

## Row

Every row cell is drawn in the template of `template/row.toml`. The nfet sits in the lower part of the row and the pfet in the upper part, under the n-well, which starts at y = 1.67 um and runs to the top edge. The gate contact of each input lies between them, on met1 track 4 (y = 1.665 um), and the input pin is its li1 pad. The power clocks run on met2 across the full cell width, PC_N on met1 track 2 (y = 0.925 um) and PC_P on track 7 (y = 2.775 um), and each device source reaches its track through an li1, mcon, met1 and via stack. The met1 rails are 0.60 um wide, centred on the cell edges, and carry only VSUB and VNW.

| y span (um) | layer | contents |
|---|---|---|
| 0 to 0.535 | psdm | substrate taps (0.18 to 0.41) |
| 0.535 to 1.87 | nsdm | nfet diffusion (0.78 to 1.33), hvntm band 0.595 to 1.515 |
| 1.87 to 3.355 | psdm | pfet diffusion (2.00 to 3.22) |
| 3.355 to 4.07 | nsdm | n-well taps (3.49 to 3.74) |

The bands run the full width of every cell, tap and fill included, so a flipped row and any neighbour continue them. The rails are wider than the kit's 0.48 um because a tap's mcons must sit half an mcon space off the edge, where the next row's tap faces them, and still be enclosed by the rail.

## scrl_inv_1

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| pfet_g5v0d10v5, Y to PC_P | 1.22 | 0.5 | 1 |
| nfet_g5v0d10v5, Y to PC_N | 0.55 | 0.5 | 1 |

The cell is three sites wide (1.44 um by 4.07 um, 5.8608 um2). The widths fill the two device regions of the template. With them the inverter is balanced in the energized static state:

| figure | value |
|---|---|
| fall delay into 10 fF | 131.6 ps |
| rise delay into 10 fF | 138.9 ps |
| rise over fall | 1.055 |

These come from `make sizing` (the deck `benches/inv_delay.sp`) on the netlist that `signoff extract` wrote from the generated layout, at tt 27 C with PC_P at 3.3 V, PC_N at 0 V, a 100 ps input ramp, delays at 50 % and the simulator options of `[spice]` in `signoff/scrl.toml`. The target was rise and fall within 20 % of each other.

The characteriser gives these figures for scrl_inv_1, read from the committed Liberty files, which `make liberty` wrote at commit fe807ed (delays at an input slew of 0.2 ns and a load of 10 fF):

| figure | tt 27 C | ss 125 C |
|---|---|---|
| input capacitance of A | 3.42 fF | 3.40 fF |
| rise delay | 186.8 ps | 212.9 ps |
| fall delay | 169.0 ps | 211.6 ps |
| rise transition | 163.7 ps | 201.6 ps |
| fall transition | 145.8 ps | 190.2 ps |
| internal energy, rise plus fall | 26.6 fJ | 26.9 fJ |
| leakage with A low | 12.7 pW | 418 pW |
| leakage with A high | 0.038 pW | 13.6 pW |

The delays are longer than those of `make sizing` because the input ramp is slower (0.2 ns from 20 % to 80 %, against 0.1 ns from 0 to 100 %). With A low, the leakage is the off nfet's, from PC_P through Y to PC_N.

## scrl_inv_2 and scrl_inv_4

| cell | device | W per finger (um) | L (um) | fingers |
|---|---|---|---|---|
| scrl_inv_2 | pfet_g5v0d10v5, Y to PC_P | 1.22 | 0.5 | 2 |
| scrl_inv_2 | nfet_g5v0d10v5, Y to PC_N | 0.55 | 0.5 | 2 |
| scrl_inv_4 | pfet_g5v0d10v5, Y to PC_P | 1.22 | 0.5 | 4 |
| scrl_inv_4 | nfet_g5v0d10v5, Y to PC_N | 0.55 | 0.5 | 4 |

| cell | sites | width (um) | area (um2) | A at tt 27 C (fF) | A at ss 125 C (fF) |
|---|---|---|---|---|---|
| scrl_inv_2 | 5 | 2.40 | 9.768 | 6.78 | 6.73 |
| scrl_inv_4 | 8 | 3.84 | 15.6288 | 13.66 | 13.57 |

Both cells come from the scrl_inv_1 generator with two or four fingers in each row, one diffusion per row, centred in the cell. Source and drain strips alternate from the left, every source strip has its own via stack to PC_N or PC_P, each drain column joins its nfet and pfet strips across the gap, and the two drain columns of scrl_inv_4 meet over the top of the pfets. The gates are joined by a poly bar on met1 track 4, A is the poly contact on the first gate with its pad widened to the nearest li1 track, and Y is the last drain column widened to its nearest track. The width is the diffusion (1.85 um with two fingers, 3.41 um with four) plus half the 0.30 um diffusion spacing at each side edge, rounded up to whole sites.

In the CI run that `doc/ci_budget.md` records, both cells pass the drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs and rebuilt checks of `signoff run signoff/scrl.toml` at tt 27 C and ss 125 C. Their recovery benches miss the triode slope at tt 27 C, as scrl_inv_1 does (`signoff/pending`, design review R25).

## Drive strength

scrl_inv_2 and scrl_inv_4 are the larger drives of scrl_inv_1. The table gives their delays beside it at both CI corners, with each delay over that of scrl_inv_1 in the same library, at the same load and output edge. Delays are cell_rise and cell_fall (50 %) at an input transition of 0.2 ns, found by bilinear interpolation in each table. The tool refuses a point outside a table rather than extrapolate, and 100 fF is the last load entry of our tables, so those entries carry a note. The table was printed by `python -m scrl.libtable drive` from the Liberty files that `make views` wrote at commit 809d072.

| library | load (fF) | cell | rise (ps) | fall (ps) | rise / scrl_inv_1 | fall / scrl_inv_1 |
| --- | --- | --- | --- | --- | --- | --- |
| scrl__tt_027C_3v30 | 10 | scrl_inv_1 | 186.8 | 169.0 | 1.00 | 1.00 |
| scrl__tt_027C_3v30 | 10 | scrl_inv_2 | 132.6 | 113.0 | 0.71 | 0.67 |
| scrl__tt_027C_3v30 | 10 | scrl_inv_4 | 101.2 | 81.0 | 0.54 | 0.48 |
| scrl__tt_027C_3v30 | 100 | scrl_inv_1 | 1009.7[^drive1] | 950.1[^drive1] | 1.00 | 1.00 |
| scrl__tt_027C_3v30 | 100 | scrl_inv_2 | 548.3[^drive1] | 512.2[^drive1] | 0.54 | 0.54 |
| scrl__tt_027C_3v30 | 100 | scrl_inv_4 | 320.4[^drive1] | 295.9[^drive1] | 0.32 | 0.31 |
| scrl__ss_125C_3v30 | 10 | scrl_inv_1 | 212.9 | 211.6 | 1.00 | 1.00 |
| scrl__ss_125C_3v30 | 10 | scrl_inv_2 | 148.6 | 144.1 | 0.70 | 0.68 |
| scrl__ss_125C_3v30 | 10 | scrl_inv_4 | 112.3 | 106.6 | 0.53 | 0.50 |
| scrl__ss_125C_3v30 | 100 | scrl_inv_1 | 1235.4[^drive2] | 1267.2[^drive2] | 1.00 | 1.00 |
| scrl__ss_125C_3v30 | 100 | scrl_inv_2 | 662.0[^drive2] | 675.3[^drive2] | 0.54 | 0.53 |
| scrl__ss_125C_3v30 | 100 | scrl_inv_4 | 378.9[^drive2] | 383.0[^drive2] | 0.31 | 0.30 |

[^drive1]: In lib/scrl__tt_027C_3v30.lib, the load of 100 fF is the last entry of the table, so the value is read at its edge.
[^drive2]: In lib/scrl__ss_125C_3v30.lib, the load of 100 fF is the last entry of the table, so the value is read at its edge.

At 100 fF scrl_inv_4 is 3.1 to 3.3 times faster than scrl_inv_1, inside the three to five times expected of four fingers. The part of the delay that grows with load, taken as the slope from 10 fF to 100 fF, falls by 3.6 to 3.8 times, close to the four times of the drive. A part that does not scale with the fingers keeps the whole ratio lower. Into 0.5 fF scrl_inv_4 still takes 39 to 64 ps, of which 28 to 37 ps remain at an input slew of 0.02 ns, and the rest comes from the 0.2 ns input ramp. With a 0.02 ns input slew the ratio at 100 fF is 3.6 at both corners. At 10 fF the fixed part dominates, and the ratio is only 1.8 to 2.1.

## Series stacks and pass devices

A static gate with a series stack has an inner node that, for some inputs, is joined to the output or a rail only through a device of the wrong kind: an nfet asked to pass a high level or a pfet asked to pass a low one. The node then follows the output only to a threshold from the rail and lags behind it for the rest of the ramp, so charge crosses a large drop and the loss does not fall with ramp time. This is the case of "Reversibility for Efficient Computing", section 6.6.4, and its fix is a pass device of the other kind that is on in exactly those input states.

We find every such case with `scrl stacks`, which `make invariants` runs on `cells/*.cdl`. It reads each schematic at switch level in the energized state (PC_P = 1, PC_N = 0, VNW = 1, VSUB = 0). In each input state a pfet is on when its gate is 0 and an nfet when its gate is 1. A node is clean when it is isolated (it stays at null) or joined to its level through a chain of devices of the right kind (pfets to PC_P, nfets to PC_N). A pass device must also leave the function alone and never join PC_P to PC_N. The command reports, by cell, node and state:

- every inner node or output that is neither isolated nor held through devices of the right kind, with the devices of the wrong kind on its path;
- every state that joins PC_P to PC_N, or joins any two of PC_P, PC_N, VNW, VSUB and the inputs;
- every state in which an output's level (1 when joined to PC_P, 0 when joined to PC_N, floating otherwise) differs from its Liberty function in `scrl.cells.FUNCTIONS`.

It exits 1 on any finding and 2 on a schematic it can't read, such as a missing `.SUBCKT` or `*.PININFO`, a device of another model, a line it can't parse or a cell without a function. A gate on anything but an input, VNW or VSUB is refused too, because the check takes every gate level from the input state. scrl_tap_1 and scrl_fill_1 have no devices, so nothing is checked in them. A cell with an entry in `scrl.cells.LEGAL` is checked in its legal input states only, so scrl_nand2dr_1 is checked in four of its sixteen.

Every committed cell passes. On a copy of `cells/scrl_aoi21_1.cdl` with the pass devices removed (`tests/faults/aoi21_without_pass_devices.patch`), the command prints the four weak states of the scrl_aoi21_1 table below (run at commit 6bc2d94):

```
$ .venv/bin/python -m scrl stacks cells/scrl_aoi21_1.cdl
scrl stacks: scrl_aoi21_1: FAIL (8 input states)
scrl stacks: scrl_aoi21_1: node xp in state A1=0 A2=0 B1=1 is joined to PC_N through the pfets MP1 and MP2
scrl stacks: scrl_aoi21_1: node xp in state A1=0 A2=1 B1=1 is joined to PC_N through the pfet MP1
scrl stacks: scrl_aoi21_1: node xn in state A1=1 A2=0 B1=0 is joined to PC_P through the nfet MN1
scrl stacks: scrl_aoi21_1: node xp in state A1=1 A2=0 B1=1 is joined to PC_N through the pfet MP2
scrl stacks: 1 cells, 4 findings
```

Where a node has several paths to a clock, the devices named are those on the paths with the fewest devices of the wrong kind. `tests/test_stacks.py` applies the patches under `tests/faults/` that remove pass devices and holds the command to the findings that this note gives for each:

| patch | devices removed | findings |
|---|---|---|
| `nand2_without_pass_device.patch` | MP2 of scrl_nand2_1 | xn in A B = 1 0 |
| `nor2_without_pass_device.patch` | MN2 of scrl_nor2_1 | xp in A B = 0 1 |
| `aoi21_without_pass_devices.patch` | MP3, MN3 and MN4 of scrl_aoi21_1 | the four weak states of its table |
| `aoi21_without_mn4.patch` | MN4 of scrl_aoi21_1 | xn in A1 A2 B1 = 0 0 1 |
| `oai21_without_pass_devices.patch` | MP3, MP4 and MN3 of scrl_oai21_1 | the four weak states of its table |
| `oai21_without_mp4.patch` | MP4 of scrl_oai21_1 | xp in A1 A2 B1 = 1 1 0 |
| `aoi22_without_pass_devices.patch` | MP4 to MP9 and MN4 to MN6 of scrl_aoi22_1 | the nine weak nodes of its table |
| `nand2dr_without_pass_devices.patch` | MP2 and MN4 of scrl_nand2dr_1 | xn and xp in A A_N B B_N = 1 0 0 1 |

## scrl_nand2_1

| device | kind | from | to | gate |
|---|---|---|---|---|
| MP0 | pfet_g5v0d10v5 | Y | PC_P | A |
| MP1 | pfet_g5v0d10v5 | Y | PC_P | B |
| MP2 | pfet_g5v0d10v5, pass device | Y | xn | B |
| MN0 | nfet_g5v0d10v5 | Y | xn | A |
| MN1 | nfet_g5v0d10v5 | xn | PC_N | B |

Every pfet has W 1.22 um and every nfet W 0.55 um, with L 0.5 um. With A high and B low, xn is joined to Y only through MN0, an nfet passing a high level. MP2 is on in exactly the states where B is low, and then Y is high, so it always passes a high level. With B high it is off and MN1 holds xn at PC_N. This is the device of section 6.6.4 (its figure 6-15).

The cell is seven sites wide (3.36 um by 4.07 um, 13.6752 um2). The pass device adds a third gate to the pfet row, which sets the width. Each row is one diffusion, and the pfet row (Y, A, PC_P, B, Y, B, xn) has three gates, so it is 2.63 um long. With half the 0.30 um diffusion spacing kept at each side edge it needs 2.93 um, which is more than six sites. For the same reason MP2 has the pfet row's W of 1.22 um rather than the 0.42 um of the design review. It adds about 2.5 fF to B (6.03 fF against 3.52 fF on A at tt).

A and B are each one poly column through both rows, with the pin on met1 track 4. The gate of MP2 joins the B column above the pfets. Y joins the nfet drain and the pfet drain of column 0 in the gap, and the second pfet drain over the top of the pfets. xn runs under the nfets and up the right side to MP2.

## scrl_nor2_1

| device | kind | from | to | gate |
|---|---|---|---|---|
| MP0 | pfet_g5v0d10v5 | xp | PC_P | B |
| MP1 | pfet_g5v0d10v5 | Y | xp | A |
| MN0 | nfet_g5v0d10v5 | Y | PC_N | A |
| MN1 | nfet_g5v0d10v5 | Y | PC_N | B |
| MN2 | nfet_g5v0d10v5, pass device | Y | xp | B |

The cell is the mirror of scrl_nand2_1, and W and L are as there. The pull-up has B next to PC_P. Without MN2 the inner node xp is held as follows (A B):

| state | Y | xp held by |
|---|---|---|
| 0 0 | 1 | MP0 (pfet) to PC_P |
| 0 1 | 0 | MP1 (pfet) to Y, going low, so the state is weak |
| 1 0 | 0 | MP0 (pfet) to PC_P, with MP1 off |
| 1 1 | 0 | nothing, so xp stays at null |

MN2 is on in exactly the states where B is high. Y is then low through MN1, so MN2 passes a low level with an nfet and carries xp all the way down with Y in state 0 1. In state 1 1 it joins the isolated xp to Y, which is also going low through an nfet. With B low it is off, and MP0 holds xp at PC_P. MN2 never joins PC_P to PC_N, because with B high MP0 is off, and MP0 is the only device between xp and PC_P. It leaves the function alone, since it conducts only while Y is already low.

The cell is seven sites wide (3.36 um by 4.07 um, 13.6752 um2), the same as scrl_nand2_1 and for the same reason. The nfet row (Y, A, PC_N, B, Y, B, xp) has three gates in one diffusion, 2.63 um long, and 2.93 um with half the diffusion spacing at each side edge. MN2 has the nfet row's W of 0.55 um. It adds about 1.5 fF to B (5.01 fF against 3.51 fF on A at tt), less than the 2.5 fF of the nand2's pass pfet.

The layout is that of scrl_nand2_1 with the two rows exchanged, on the same columns and tracks. A and B are each one poly column through both rows, with the pin on met1 track 4. The gate of MN2 joins the B column below the nfets. Y joins the nfet and pfet drains of column 0 in the gap, and the second nfet drain under the nfets, clear of the PC_N via stack. xp runs over the pfets and down the right side to MN2.

The bench recovery_nor2 measures its energy against ramp time on the extracted netlist, for the worst vector of each output level (`doc/datasheet.md`). The inner-node runs below are on the schematic.

## scrl_aoi21_1

| device | kind | from | to | gate |
|---|---|---|---|---|
| MP0 | pfet_g5v0d10v5 | xp | PC_P | B1 |
| MP1 | pfet_g5v0d10v5 | Y | xp | A1 |
| MP2 | pfet_g5v0d10v5 | Y | xp | A2 |
| MP3 | pfet_g5v0d10v5, pass device | xn | xp | A2 |
| MN0 | nfet_g5v0d10v5 | Y | PC_N | B1 |
| MN1 | nfet_g5v0d10v5 | Y | xn | A1 |
| MN2 | nfet_g5v0d10v5 | xn | PC_N | A2 |
| MN3 | nfet_g5v0d10v5, pass device | xp | PC_N | B1 |
| MN4 | nfet_g5v0d10v5, pass device | xn | xp | B1 |

W and L are as in scrl_nand2_1. The pull-up has B1 next to PC_P, so that xp is held at PC_P whenever B1 is low. Without pass devices the cell has four weak states (A1 A2 B1):

| state | Y | weak node | joined through |
|---|---|---|---|
| 1 0 0 | 1 | xn | MN1 (nfet) to Y, going high |
| 0 0 1 | 0 | xp | MP1 and MP2 (pfets) to Y, going low |
| 0 1 1 | 0 | xp | MP1 (pfet) to Y, going low |
| 1 0 1 | 0 | xp | MP2 (pfet) to Y, going low |

The pass devices were worked out from this table:

- xn, state 1 0 0. A pfet gated by A2 is on when A2 is low, the state that leaves xn off MN2. We put it from xn to xp rather than to Y, because there it completes one diffusion for the whole pfet row. In state 1 0 0 xp sits at PC_P through MP0, so MP3 holds xn high.
- xp, the three states with B1 high. B1 high always pulls Y low, so an nfet gated by B1 can tie xp to PC_N without changing the function. That is MN3. Had the pull-up put B1 next to Y, xp would be weak with A1 and A2 high and B1 low, and a single nfet that is on there is gated by A1 or A2, which joins PC_P to PC_N in another state. So B1 sits next to PC_P.
- xn, state 0 0 1. MP3 has a cost: with A1, A2 low and B1 high, xn was isolated, and MP3 now joins it to xp, which is going low, through a pfet. MN4, gated by B1 from xn to xp, carries xn down with xp in that state.

With all three, every node in every state is isolated or held through devices of the right kind, and PC_P never meets PC_N. The inner-node runs below show the state 0 0 1 case with MN4 removed.

The cell is ten sites wide (4.80 um by 4.07 um, 19.536 um2). It has nine devices where a plain aoi21 has six. The nfet row (PC_N, B1, Y, A1, xn, A2, PC_N, B1, xp, B1, xn) has five gates in one diffusion, 4.19 um long, and 4.49 um with the edge spacing. The pfet row (PC_P, B1, xp, A1, Y, A2, xp, A2, xn) has four.

B1, A1 and A2 each cross both rows on one poly column. The nfet gates of MN3 and MN4 join B1 under the nfets, and the gate of MP3 joins A2 over the pfets. The B1 pin is on met1 track 4 in the gap. A1 and A2 have their poly contacts above the pfets, with their pins on met1 track 9 (y = 3.515 um), because the gap between the rows carries Y and xp across the A columns. The two pfet strips of xp are joined on met1 under the PC_P track, where the clock's met2 already keeps the router out.

## scrl_oai21_1

| device | kind | from | to | gate |
|---|---|---|---|---|
| MP0 | pfet_g5v0d10v5 | Y | PC_P | B1 |
| MP1 | pfet_g5v0d10v5 | Y | xp | A1 |
| MP2 | pfet_g5v0d10v5 | xp | PC_P | A2 |
| MP3 | pfet_g5v0d10v5, pass device | xn | PC_P | B1 |
| MP4 | pfet_g5v0d10v5, pass device | xp | xn | B1 |
| MN0 | nfet_g5v0d10v5 | xn | PC_N | B1 |
| MN1 | nfet_g5v0d10v5 | Y | xn | A1 |
| MN2 | nfet_g5v0d10v5 | Y | xn | A2 |
| MN3 | nfet_g5v0d10v5, pass device | xp | xn | A2 |

W and L are as in scrl_nand2_1. The cell is the dual of scrl_aoi21_1. The pull-down has B1 next to PC_N (MN0), so that xn is held at PC_N whenever B1 is high. Without pass devices the cell has four weak states (A1 A2 B1):

| state | Y | weak node | joined through |
|---|---|---|---|
| 0 1 0 | 1 | xn | MN2 (nfet) to Y, going high |
| 1 0 0 | 1 | xn | MN1 (nfet) to Y, going high |
| 1 1 0 | 1 | xn | MN1 and MN2 (nfets) to Y, going high |
| 0 1 1 | 0 | xp | MP1 (pfet) to Y, going low |

The pass devices were worked out from this table:

- xn, the three states with B1 low. B1 low always pulls Y high through MP0, so a pfet gated by B1 can tie xn to PC_P without changing the function. That is MP3. It never joins PC_P to PC_N, because MN0, the only device between xn and PC_N, is off whenever MP3 is on.
- xp, state 0 1 1. Y is low and xp follows it down through MP1. An nfet gated by A2 is on there, and xn sits at PC_N through MN0, so MN3 from xp to xn takes xp down through nfets alone.
- xp, state 1 1 0. MN3 has a cost: with A1 and A2 high and B1 low, xp was isolated (MP1 and MP2 off), and MN3 now joins it to xn, which is going high, through an nfet. MP4, gated by B1 from xp to xn, carries xp up with xn in that state.

With all three, every node in every state is isolated or held through devices of the right kind, and PC_P never meets PC_N. MP3, MN3 and MP4 are the duals of MN3, MP3 and MN4 of scrl_aoi21_1. The inner-node runs below show state 1 1 0 with MP4 removed.

The cell is ten sites wide (4.80 um by 4.07 um, 19.536 um2), the same as scrl_aoi21_1. It has nine devices where a plain oai21 has six. The pfet row (PC_P, A2, xp, A1, Y, B1, PC_P, B1, xn, B1, xp) has five gates in one diffusion, 4.19 um long, and 4.49 um with the edge spacing. The nfet row (xp, A2, xn, A1, Y, A2, xn, B1, PC_N) has four, and is 3.41 um long.

Gates 0 (A2), 1 (A1) and 3 (B1) each cross both rows on one poly column. Gate 2 is A2 in the nfet row (MN2) and B1 in the pfet row (MP0), so it is cut in the gap. The nfet gate 2 joins gate 0 below the nfets, and the pfet gates 2 to 4 are joined above the pfets. A1, A2 and B1 have their poly contacts above the pfets, with their pins on met1 track 9, because the gap carries Y, xn and xp. Y is one straight column through both rows. The two nfet strips of xn meet on met1 under the PC_N track, and the second of them rises into the gap to the pfet strip of column 4. xp joins the nfet strip of column 0 to the pfet strip of column 1 in the gap, and runs under the nfets to column 5, which rises past the end of the nfet row to the last pfet strip.

In the CI runs of `doc/ci_budget.md`, scrl_oai21_1 and scrl_aoi22_1 pass the drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs and rebuilt checks of `signoff run signoff/scrl.toml` at tt 27 C and ss 125 C, and `scrl check` and `scrl stacks` pass on both. LVS matches 9 devices and 8 ports of scrl_oai21_1 and 17 devices and 9 ports of scrl_aoi22_1. The recovery bench of scrl_oai21_1 misses the triode slope at tt 27 C (0.384 against 0.15), as the other multi-input cells do (`signoff/pending`, design review R25), and its CI run at ss failed to bracket its minimum when its candidates were not screened (`doc/ci_budget.md`).

## scrl_aoi22_1

| device | kind | from | to | gate |
|---|---|---|---|---|
| MP0 | pfet_g5v0d10v5 | xp | PC_P | A1 |
| MP1 | pfet_g5v0d10v5 | xp | PC_P | A2 |
| MP2 | pfet_g5v0d10v5 | Y | xp | B1 |
| MP3 | pfet_g5v0d10v5 | Y | xp | B2 |
| MP4 | pfet_g5v0d10v5, inverter na | na | PC_P | A2 |
| MP5 | pfet_g5v0d10v5, inverter nb | nb | PC_P | B2 |
| MP6 | pfet_g5v0d10v5, pass device | xa | na | B1 |
| MP7 | pfet_g5v0d10v5, pass device | xa | na | B2 |
| MP8 | pfet_g5v0d10v5, pass device | xb | nb | A1 |
| MP9 | pfet_g5v0d10v5, pass device | xb | nb | A2 |
| MN0 | nfet_g5v0d10v5 | Y | xa | A1 |
| MN1 | nfet_g5v0d10v5 | xa | PC_N | A2 |
| MN2 | nfet_g5v0d10v5 | Y | xb | B1 |
| MN3 | nfet_g5v0d10v5 | xb | PC_N | B2 |
| MN4 | nfet_g5v0d10v5, inverter na | na | PC_N | A2 |
| MN5 | nfet_g5v0d10v5, inverter nb | nb | PC_N | B2 |
| MN6 | nfet_g5v0d10v5, pass device | xp | na | A1 |

W and L are as in scrl_nand2_1. The pull-up has A1 and A2 next to PC_P, at xp, and B1 and B2 from xp to Y. The pull-down is two stacks, Y, A1, xa, A2, PC_N and Y, B1, xb, B2, PC_N. Without the nine added devices the cell has eight weak states, with nine weak nodes (A1 A2 B1 B2):

| state | Y | weak node | joined through |
|---|---|---|---|
| 1 0 0 0 | 1 | xa | MN0 (nfet) to Y, going high |
| 1 0 0 1 | 1 | xa | MN0 (nfet) to Y, going high |
| 1 0 1 0 | 1 | xa and xb | MN0 and MN2 (nfets) to Y, going high |
| 0 0 1 0 | 1 | xb | MN2 (nfet) to Y, going high |
| 0 1 1 0 | 1 | xb | MN2 (nfet) to Y, going high |
| 1 1 0 0 | 0 | xp | MP2 and MP3 (pfets) to Y, going low |
| 1 1 0 1 | 0 | xp | MP2 (pfet) to Y, going low |
| 1 1 1 0 | 0 | xp | MP3 (pfet) to Y, going low |

The added devices were worked out from this table:

- xa, the three states with A1 high, A2 low and B1, B2 not both high. A single pass pfet from xa to Y or xp, as in scrl_nand2_1 and scrl_aoi21_1, does not work here, because no single input being low makes Y high. A2 is the only input that is low in all three states. A pfet gated by A2 from xa to Y leaves xa following a low Y through a pfet in state 0 0 1 1, where MN0 and MN1 are off. From xa to xp it joins PC_P to PC_N in state 1 0 1 1, through MP1, itself, MN0, MN2 and MN3.
- A device that holds xa must therefore lead to a node that is high in the three states and low whenever A2 is high, which is when MN1 holds xa at PC_N. No node of the plain gate is low exactly when A2 is high, so the cell makes one, na, an inverter of A2 on the clocks (MP4 and MN4). MP6 and MP7, gated by B1 and B2, join xa to na whenever B1 or B2 is low, which covers the three states. Both are off in the only states where Y is low while na is high, those with A2 low and B1 and B2 high. A single pfet gated by A2 from xa to na would join PC_P to PC_N in state 1 0 1 1, through MP4, itself, MN0, MN2 and MN3.
- xb, the three states with B1 high, B2 low and A1, A2 not both high. These are held in the same way, through nb, an inverter of B2 (MP5 and MN5), and MP8 and MP9, gated by A1 and A2 from xb to nb.
- xp, the three states with A1 and A2 high and B1, B2 not both high. Y is low and xp follows it down through MP2 or MP3. MN6, gated by A1 from xp to na, takes xp down through nfets alone, because na is low whenever A2 is high. With A1 high and A2 low it joins xp to na while MP1 and MP4 hold both at PC_P. Gated by A2 instead, it would join PC_P to PC_N through MP0 and MN4 in the states with A1 low and A2 high.

With all nine, every node in every state, na and nb included, is isolated or held through devices of the right kind, and PC_P never meets PC_N.

We looked for a cheaper set before taking this one. A search of every set of up to seven single devices and series pairs between the cell's nets, each gated by an input and branching only on devices that touch a weak node and are on in its state, found none that passes `scrl stacks`. A series pair brings a node of its own, which is weak in turn whenever one of its devices is on and the other off. The search was a script outside the repository, run with the switch-level check of `scrl.stacks`, so this note does not count it as a proof.

The two inverters cost energy in every cycle, not only in the weak states. In the schematic runs of `tests/test_inner_node.py`'s deck, state 0 0 0 0 cost 427.8 aJ with the added devices and 101.0 aJ without them, and state 1 1 1 1 397.3 aJ against 158.7 aJ. The pass devices of scrl_oai21_1 do the same on a smaller scale (state 0 0 0, 166.7 aJ against 51.3 aJ), as do those of scrl_aoi21_1 (0 0 0, 259.6 aJ against 114.4 aJ) and scrl_nand2_1 (0 0, 66.8 aJ against 15.0 aJ). These runs were made outside the test with its deck, on the working tree of commit 5f52276 with the schematics that commit 271828f holds, and the test itself compares only the weak states (design review R32).

The cell is eighteen sites wide (8.64 um by 4.07 um, 35.1648 um2). It has 17 devices, ten of them pfets, so the pfet row (na, B2, xa, B1, na, A2, PC_P, A1, xp, B1, Y, B2, xp, A2, PC_P, B2, nb, A2, xb, A1, nb) has ten gates in one diffusion, 8.09 um long, and 8.39 um with half the diffusion spacing at each side edge. The nfet row (xp, A1, na, A2, PC_N, A2, xa, A1, Y, B1, xb, B2, PC_N, B2, nb) has seven and starts at the same x.

Gates 2 (A2), 3 (A1), 4 (B1) and 5 (B2) cross both rows; gates 0, 1 and 6 are cut in the gap. A1 joins the nfet gate 0, gate 3 and the pfet gate 9 with a poly bar under the nfets, and gate 9 runs down past the end of the nfet row to a contact in the gap, which carries the A1 pin on met1 track 4. Poly bars just above the nfets join the nfet gate 1 to gate 2 (A2), and the nfet gate 6 and the pfet gate 7 to gate 5 (B2). Over the pfets, one bar joins the pfet gates 1 and 4 (B1) and another the pfet gates 6 and 8 (A2). B1, B2 and A2 have their pins over the pfets on met1 track 9. The pfet gate 0 (B2) reaches the rest of B2 on met1 under the PC_P track and on li1 over the pfets, and the A2 contact on gate 2 in the gap reaches the pfet gate 6 on met1 under the PC_N track, between the two PC_N stacks. Y, na and nb meet their pfet strips on a lower li1 level in the gap, and xp crosses on an upper level. xp runs under the nfets to gate 3 and up that gate's column, 0.22 um from the strips on either side. xb runs under the nfets to column 9, past the end of the nfet row. xa hops over na on met1 in the gap, from column 1 to column 3, because an li1 jog there would cross the A2 contact and the route over the pfets is taken by B1 and B2. That hop is the only met1 of the cell outside the clock tracks, and it keeps the router off met1 tracks 4 and 5 over 1.85 um.

The recovery bench of scrl_aoi22_1 misses the triode slope at tt 27 C (0.350) and, by a hair, at ss 125 C (0.1507 against 0.15) in CI's mode. Its full sweep of `make datasheet` stopped in ngspice, so `doc/datasheet.md` has no figures of it (design review R36).

## scrl_nand2dr_1

The cell takes its inputs as complementary pairs (A, A_N) and (B, B_N) and gives both Y = !(A & B) and Y_N = !(A_N | B_N), which is A & B on legal inputs. Both outputs are single stages on the row's clock pair. Y_N is not made by an inverter on Y inside the cell: such an inverter would ramp its input with its own supply, so its device cuts off on the way back to null and Y_N stays 0.5 to 0.7 V away from null (the architecture note "SCRL cell library for sky130A: architecture", section "Cells", and design review R1). With the complement of each input brought in by the driving row, Y_N is a nor2 on A_N and B_N in the same stage as Y, and (Y, Y_N) is itself a legal pair for the next dual-rail gate.

| device | kind | from | to | gate |
|---|---|---|---|---|
| MP0 | pfet_g5v0d10v5 | Y | PC_P | A |
| MP1 | pfet_g5v0d10v5 | Y | PC_P | B |
| MP2 | pfet_g5v0d10v5, pass device | Y | xn | B |
| MN0 | nfet_g5v0d10v5 | Y | xn | A |
| MN1 | nfet_g5v0d10v5 | xn | PC_N | B |
| MP3 | pfet_g5v0d10v5 | xp | PC_P | B_N |
| MP4 | pfet_g5v0d10v5 | Y_N | xp | A_N |
| MN2 | nfet_g5v0d10v5 | Y_N | PC_N | A_N |
| MN3 | nfet_g5v0d10v5 | Y_N | PC_N | B_N |
| MN4 | nfet_g5v0d10v5, pass device | Y_N | xp | B_N |

W and L are as in scrl_nand2_1. The cell is specified only for the legal states `(A ^ A_N) & (B ^ B_N)`, the `legal` key of its entry in `signoff/scrl.toml` and of `scrl.cells.LEGAL`, and `scrl stacks` checks only those four. Without MP2 and MN4 the inner nodes are held as follows (A B, with A_N and B_N their complements):

| state | Y | Y_N | xn held by | xp held by |
|---|---|---|---|---|
| 0 0 | 1 | 0 | nothing, so xn stays at null | nothing, so xp stays at null |
| 0 1 | 1 | 0 | MN1 (nfet) to PC_N | MP3 (pfet) to PC_P |
| 1 0 | 1 | 0 | MN0 (nfet) to Y, going high, so the state is weak | MP4 (pfet) to Y_N, going low, so the state is weak |
| 1 1 | 0 | 1 | MN1 (nfet) to PC_N | MP3 (pfet) to PC_P |

Both weak nodes fall in the same state, and each half takes the pass device of its single-rail cell. MP2 is that of scrl_nand2_1 and MN4 that of scrl_nor2_1, both on in exactly the states with B low, where Y is high and Y_N low. `tests/faults/nand2dr_without_pass_devices.patch` removes both, and `scrl stacks` then reports xn and xp in state A A_N B B_N = 1 0 0 1.

The cell is thirteen sites wide (6.24 um by 4.07 um, 25.3968 um2). No strip of one half can be shared with the other. The pfets of the nand2 half form a chain whose ends are Y and xn, those of the nor2 half a chain from PC_P to Y_N, and the nfet chains end on Y and PC_N and on Y_N and xp, so every row needs two diffusions. The nand2 half is the layout of scrl_nand2_1, on the same tracks, with its diffusions ending at x = 2.815 um. The nor2 half is the layout of scrl_nor2_1 moved right to start one diffusion spacing (0.30 um) later, at x = 3.115 um, rather than on the next track, so its diffusions end at 5.745 um and the cell needs 5.895 um with half the spacing at the edge. On the next track it would need fourteen sites. The pins of the nor2 half are widened on li1 to the nearest tracks (Y_N on track 6, A_N on 7 and B_N on 9, all at met1 track 4).

## Inner nodes at a 100 ns ramp

`tests/test_inner_node.py` runs each cell's schematic through two Bennett cycles at tt 27 C: the inputs ramp from null to their levels, PC_P and PC_N split over 100 ns, hold for 20 ns and merge, and the inputs return to null. Each output carries 3 fF. The runs without pass devices are patches under `tests/faults/` that the test applies to a copy of the schematic. The table gives the inner nodes at the end of the second hold and the energy drawn from all sources over the second cycle. The rows of scrl_nand2_1 and scrl_aoi21_1 are from the run at commit 8f7e619, and those of scrl_nor2_1 from the same test's deck at commit 864a21c. The rows of scrl_oai21_1 and scrl_aoi22_1 are from the same test's deck, run by `.venv/bin/python -m pytest -q tests/test_inner_node.py tests/test_stacks.py` on the working tree of commit 5f52276 with the schematics and patches that commit 271828f holds, and that run gave the other rows as printed here. The rows of scrl_nand2dr_1 are from the same test's deck on the working tree that became commit 151681e, where each output carries 3 fF.

| cell | state | schematic | xn (V) | xp (V) | energy per cycle (aJ) |
|---|---|---|---|---|---|
| scrl_nand2_1 | A B = 1 0 | with MP2 | 3.300 | | 42.4 |
| scrl_nand2_1 | A B = 1 0 | without MP2 | 2.443 | | 89.2 |
| scrl_nor2_1 | A B = 0 1 | with MN2 | | 0.000 | 17.3 |
| scrl_nor2_1 | A B = 0 1 | without MN2 | | 1.035 | 88.1 |
| scrl_aoi21_1 | 1 0 0 | with pass devices | 3.300 | 3.300 | 120.8 |
| scrl_aoi21_1 | 1 0 0 | without MP3, MN3, MN4 | 2.442 | 3.300 | 136.7 |
| scrl_aoi21_1 | 0 0 1 | with pass devices | 0.000 | 0.000 | 22.2 |
| scrl_aoi21_1 | 0 0 1 | without MP3, MN3, MN4 | 0.137 | 1.027 | 141.2 |
| scrl_aoi21_1 | 0 0 1 | without MN4 | 1.036 | 0.000 | 127.2 |
| scrl_oai21_1 | 1 1 0 | with pass devices | 3.300 | 3.300 | 48.7 |
| scrl_oai21_1 | 1 1 0 | without MP3, MP4, MN3 | 2.450 | 2.720 | 153.5 |
| scrl_oai21_1 | 1 1 0 | without MP4 | 3.300 | 2.407 | 204.6 |
| scrl_oai21_1 | 0 1 0 | with pass devices | 3.300 | 3.300 | 60.5 |
| scrl_oai21_1 | 0 1 0 | without MP3, MP4, MN3 | 2.430 | 3.300 | 134.8 |
| scrl_oai21_1 | 0 1 1 | with pass devices | 0.000 | 0.000 | 90.9 |
| scrl_oai21_1 | 0 1 1 | without MP3, MP4, MN3 | 0.000 | 1.035 | 117.0 |
| scrl_nand2dr_1 | A A_N B B_N = 1 0 0 1 | with MP2 and MN4 | 3.300 | 0.000 | 60.0 |
| scrl_nand2dr_1 | A A_N B B_N = 1 0 0 1 | without MP2 and MN4 | 2.443 | 1.035 | 177.6 |

scrl_aoi22_1 has three inner nodes in its stacks, so its rows have a table of their own (A1 A2 B1 B2):

| state | schematic | xa (V) | xb (V) | xp (V) | energy per cycle (aJ) |
|---|---|---|---|---|---|
| 1 0 1 0 | with the added devices | 3.300 | 3.300 | 3.300 | 115.5 |
| 1 0 1 0 | without MP4 to MP9, MN4 to MN6 | 2.442 | 2.442 | 3.300 | 220.7 |
| 1 1 0 0 | with the added devices | 0.000 | 1.932 | 0.000 | 48.7 |
| 1 1 0 0 | without MP4 to MP9, MN4 to MN6 | 0.000 | 0.137 | 1.035 | 277.3 |
| 1 1 1 0 | with the added devices | 0.000 | 0.000 | 0.000 | 99.3 |
| 1 1 1 0 | without MP4 to MP9, MN4 to MN6 | 0.000 | 0.000 | 1.056 | 268.1 |

For each node of scrl_oai21_1 and scrl_aoi22_1 the test runs the weak state that costs the most energy without pass devices, and also the weak state that leaves the node furthest from its rail where that is another state. State 0 1 0 of scrl_oai21_1 leaves xn 20 mV further from PC_P than 1 1 0 does, and 1 1 1 0 of scrl_aoi22_1 leaves xp 21 mV further from PC_N than 1 1 0 0. Without MP4, state 1 1 0 of scrl_oai21_1 costs 204.6 aJ, more than the 153.5 aJ without all three pass devices, because MN3 then takes xp up with xn through an nfet in every cycle, while without MN3 xp is isolated.

Without MP3, xn of scrl_aoi21_1 floats in state 0 0 1, so its 0.137 V is leakage, not a level. In the same way xp of scrl_oai21_1 floats in state 1 1 0 without MP3, MP4 and MN3 (2.720 V), and xb of scrl_aoi22_1 floats in state 1 1 0 0 with and without the added devices (1.932 V and 0.137 V). The test holds the weak node of each state within 0.1 V of its rail with the pass devices and more than 0.1 V away without them. The nodes start at null by an initial condition, because every device is off at null and the operating point alone leaves them where leakage balances. These runs are on the schematic. The recovery benches measure the energy against ramp time on the extracted netlist, for every input vector at three ramps and for the worst vector of each output level over the whole sweep (`doc/datasheet.md`).

## Liberty figures of the gates

From the Liberty files of commit 3b32fab, which `make liberty` wrote, with delays at an input slew of 0.2 ns and a load of 10 fF. The rows of scrl_nor2_1 are from `build/lib/scrl__tt_027C_3v30.lib` and `build/lib/scrl__ss_125C_3v30.lib` as written by `JOBS=2 make liberty` at commit fcb55a2.

| cell | arc | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |
|---|---|---|---|---|---|
| scrl_nand2_1 | A to Y | 200.9 | 248.1 | 231.0 | 336.9 |
| scrl_nand2_1 | B to Y | 227.0 | 292.5 | 264.3 | 409.3 |
| scrl_nor2_1 | A to Y | 299.3 | 179.7 | 361.6 | 226.6 |
| scrl_nor2_1 | B to Y | 347.5 | 208.3 | 429.1 | 265.7 |
| scrl_aoi21_1 | A1 to Y | 293.4 | 239.9 | 353.5 | 324.3 |
| scrl_aoi21_1 | A2 to Y | 292.3 | 292.1 | 357.8 | 404.3 |
| scrl_aoi21_1 | B1 to Y, A1 A2 = 0 0 | 355.4 | 168.2 | 432.3 | 211.5 |
| scrl_aoi21_1 | B1 to Y, A1 A2 = 0 1 | 366.9 | 136.9 | 445.5 | 173.6 |
| scrl_aoi21_1 | B1 to Y, A1 A2 = 1 0 | 372.9 | 165.0 | 460.0 | 207.1 |

| cell | pin | capacitance at tt (fF) |
|---|---|---|
| scrl_nand2_1 | A | 3.52 |
| scrl_nand2_1 | B | 6.03 |
| scrl_nor2_1 | A | 3.51 |
| scrl_nor2_1 | B | 5.01 |
| scrl_aoi21_1 | A1 | 3.67 |
| scrl_aoi21_1 | A2 | 5.78 |
| scrl_aoi21_1 | B1 | 6.73 |

The B1 arc has three timing groups, one for each state of A1 and A2 that lets B1 through, with `when` conditions. The series stacks make the falls of scrl_nand2_1 (two nfets) and the rises of scrl_nor2_1 and scrl_aoi21_1 (two pfets) slower than those of scrl_inv_1, which are 169.0 ps and 186.8 ps at tt. The B rise of scrl_nor2_1 is its slowest arc, because MN2 has left xp low, and MP0 charges xp as well as Y.

The rows of scrl_oai21_1 and scrl_aoi22_1 are from the Liberty files of commit 271828f, which `make views` wrote after the characteriser began to drive its inputs through 1 ohm (design review R33), at the same slew and load. An input with more than one sensitising state has a timing group for each, with its `when` condition, so scrl_aoi22_1 has twelve.

| cell | arc | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |
|---|---|---|---|---|---|
| scrl_oai21_1 | A1 to Y | 291.2 | 237.3 | 350.6 | 320.3 |
| scrl_oai21_1 | A2 to Y | 367.3 | 251.1 | 449.7 | 345.2 |
| scrl_oai21_1 | B1 to Y, when !A1&A2 | 175.6 | 331.3 | 201.9 | 454.2 |
| scrl_oai21_1 | B1 to Y, when A1&!A2 | 147.9 | 293.9 | 172.0 | 401.9 |
| scrl_oai21_1 | B1 to Y, when A1&A2 | 174.8 | 298.9 | 199.7 | 404.7 |
| scrl_aoi22_1 | A1 to Y, when A2&!B1&!B2 | 318.5 | 205.1 | 384.9 | 272.8 |
| scrl_aoi22_1 | A1 to Y, when A2&!B1&B2 | 371.4 | 199.3 | 453.0 | 264.8 |
| scrl_aoi22_1 | A1 to Y, when A2&B1&!B2 | 265.5 | 205.3 | 322.4 | 272.8 |
| scrl_aoi22_1 | A2 to Y, when A1&!B1&!B2 | 261.9 | 268.7 | 317.0 | 366.1 |
| scrl_aoi22_1 | A2 to Y, when A1&!B1&B2 | 293.6 | 253.2 | 358.2 | 344.7 |
| scrl_aoi22_1 | A2 to Y, when A1&B1&!B2 | 243.7 | 259.2 | 295.3 | 352.8 |
| scrl_aoi22_1 | B1 to Y, when !A1&!A2&B2 | 243.3 | 238.3 | 287.8 | 322.1 |
| scrl_aoi22_1 | B1 to Y, when !A1&A2&B2 | 292.7 | 240.5 | 352.4 | 325.2 |
| scrl_aoi22_1 | B1 to Y, when A1&!A2&B2 | 222.4 | 248.5 | 267.3 | 336.9 |
| scrl_aoi22_1 | B2 to Y, when !A1&!A2&B1 | 220.6 | 295.4 | 262.5 | 407.9 |
| scrl_aoi22_1 | B2 to Y, when !A1&A2&B1 | 251.7 | 286.4 | 304.0 | 396.4 |
| scrl_aoi22_1 | B2 to Y, when A1&!A2&B1 | 214.9 | 294.5 | 258.1 | 408.1 |

| cell | pin | capacitance at tt (fF) |
|---|---|---|
| scrl_oai21_1 | A1 | 3.60 |
| scrl_oai21_1 | A2 | 5.30 |
| scrl_oai21_1 | B1 | 8.29 |
| scrl_aoi22_1 | A1 | 8.68 |
| scrl_aoi22_1 | A2 | 11.24 |
| scrl_aoi22_1 | B1 | 6.28 |
| scrl_aoi22_1 | B2 | 10.57 |

The A2 rise of scrl_oai21_1 is its slowest arc, through MP2 and MP1 in series. A2 loads MN3 as well as MN2 and MP2, and B1 the four devices MP0, MP3, MP4 and MN0. The pins of scrl_aoi22_1 carry the gates of the inverters and pass devices besides those of the gate itself, so A2 and B2, which drive the inverters, load their drivers with 11.24 and 10.57 fF, three times the input of scrl_inv_1.

The rows of scrl_nand2dr_1 are from the Liberty files of commit 151681e, which the characteriser wrote for it, at the same slew and load. Each of its four arcs has one sensitising state among the legal inputs, so none has a `when` condition. The characteriser switches the partner of the input with the opposite edge at the same instant (A_N falls as A rises), holds the other pair at its legal levels, and takes leakage in the four legal states only.

| cell | arc | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |
|---|---|---|---|---|---|
| scrl_nand2dr_1 | A to Y | 201.1 | 249.4 | 231.1 | 339.0 |
| scrl_nand2dr_1 | B to Y | 229.7 | 295.1 | 267.4 | 413.0 |
| scrl_nand2dr_1 | A_N to Y_N | 300.7 | 180.4 | 363.4 | 227.4 |
| scrl_nand2dr_1 | B_N to Y_N | 353.0 | 210.7 | 436.4 | 269.2 |

| cell | pin | capacitance at tt (fF) |
|---|---|---|
| scrl_nand2dr_1 | A | 3.51 |
| scrl_nand2dr_1 | A_N | 3.53 |
| scrl_nand2dr_1 | B | 6.04 |
| scrl_nand2dr_1 | B_N | 5.01 |

The Y arcs are within 3 ps of the arcs of scrl_nand2_1 and the Y_N arcs within 6 ps of those of scrl_nor2_1, because each half is the single-rail layout. The Liberty file does not tell a timing tool that A and A_N are a pair, so skew between a pin and its partner is not characterised.

## scrl_tie_1

| device | kind | from | to | gate | W (um) | L (um) |
|---|---|---|---|---|---|---|
| MP0 | pfet_g5v0d10v5 | HI | PC_P | VSUB | 1.22 | 0.5 |
| MN0 | nfet_g5v0d10v5 | LO | PC_N | VNW | 0.55 | 0.5 |

The devices are those of scrl_inv_1. Their gates sit on the static rails, so both are on in every state of the row and each output follows its own clock: HI follows PC_P and LO follows PC_N. While the pair is energized HI is at 3.3 V and LO at 0 V. While it is relaxed both clocks sit at 1.65 V, so both outputs sit at null as well, exactly like the output of any other gate in a relaxed row. The tie is therefore an ordinary level 1 gate for the row tool, and every gate that reads it lies in a row above it, which is energized after it and relaxed before it.

`tests/cases/gatesim_tie.v` takes a tie through the gate-level Bennett simulation, with HI and LO read by gates of row 2 and LO also driving a block output. It passes, and the same netlist with the tie moved into row 2, beside its loads, fails the row monitor (`tests/test_gatesim.py`).

The pfet stays on through the whole merge because its gate is at 0 V and its source never drops below 1.65 V. At the null end its bias is that of the threshold table in the architecture note (|V_GS| = 1.65 V, |V_SB| = 1.65 V), so its overdrive there is the table's pfet threshold subtracted from 1.65 V. The nfet, with its gate at 3.3 V and its source at 1.65 V, has the same bias on its own side. The table was measured at W 0.42 and 0.84 um, so for these widths the overdrives are estimates.

| corner | pfet V_T (V) | pfet overdrive (V) | nfet V_T (V) | nfet overdrive (V) |
|---|---|---|---|---|
| tt 27 C | 1.21 | 0.44 | 1.11 | 0.54 |
| ss -40 C | 1.41 | 0.24 | 1.25 | 0.40 |
| ss 125 C | 1.07 | 0.58 | 1.09 | 0.56 |
| ff 125 C | 0.95 | 0.70 | 0.94 | 0.71 |

The tail of the merge is slowest at ss -40 C, where HI approaches null through a pfet with 0.24 V of overdrive. It is the same tail as that of scrl_inv_1 with its input at "0", whose null residual the recovery bench measures at the CI corners. No bench of the tie itself has been run, and ss -40 C has not been run for any cell.

The cell is four sites wide (1.92 um by 4.07 um, 7.8144 um2). The two gate nets cross, because the pfet in the upper half must reach VSUB at the bottom edge and the nfet in the lower half VNW at the top edge. One li1 column can pass over both gates between the source and drain strips. The other must pass beside the strips, one li1 space to their right, and with half an li1 space to the cell edge it needs 1.62 um, which is more than three sites.

- The drains are the left strips. Each is widened to li1 track 0 (x = 0.24 um), with LO on met1 track 2 (y = 0.925 um) and HI on tracks 6 and 7 (y = 2.405 and 2.775 um).
- The sources are the right strips, each with an li1 to met2 stack onto its clock track.
- The pfet gate continues above the pfet to a poly contact at y = 3.55 um, kept clear of the psdm band by licon.9 as in scrl_aoi21_1. li1 runs from it down the gate column, over both gates, to an mcon under VSUB.
- The nfet gate turns right in the gap, one poly space below the end of the pfet gate, to a poly contact at x = 1.45 um on met1 track 4. li1 rises from it past the pfet strips to an mcon under VNW.
- Both rail mcons sit half an mcon space inside the cell edge, and their li1 half an li1 space, as in scrl_tap_1, because a flipped row puts the next row's contacts across the edge.

`scrl check` passes on the cell. The gates reach the rails, which the clock rule allows, and no source or drain does.

The Liberty file has the pins HI and LO with the functions "1" and "0", the area and the leakage, and no timing arcs. With no device off, and every junction at zero bias in the static state, the supplies draw less than the operating point resolves. In `make liberty` at commit 1d15684 the characteriser read 1.0e-4 pW at tt 27 C and -3.4e-5 pW at ss 125 C, which is round-off against a resolution of 6.6e-3 pW (the `abstol` of `[spice]` on the currents of PC_P and VNW at 3.3 V). A reading within the resolution is written as the resolution, an upper bound, so `cell_leakage_power` is 6.6e-3 pW at both corners. signoff's arcs check simulates no leakage of a cell without arcs, and says so ("no Liberty arc to simulate").

At the same commit, `signoff run signoff/scrl.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,rebuilt` passed every item of scrl_tie_1 at tt and ss, with the merged Liberty and LEF rebuilt from it. LVS matched 2 devices and 6 ports, and pex gave 2.24 fF of wiring. The block uses the tie since commit 2fc6ba8, and signoff's routed check passes with it (`doc/block.md`).

## scrl_tap_1 and scrl_fill_1

scrl_tap_1 is three sites wide. Its n-well tap and substrate tap are kept 0.33 um from the side edges, because a row ends on a tap and the n-well must enclose the n-tap by that much there. Two sites are too few: the licon of a tap needs 0.12 um of tap beyond it in one direction, which neither direction of a 0.30 um tap gives. The clock tracks pass through without a connection.

The substrate tap starts 0.18 um above the bottom edge, because hvi ends there in the first and last row of a block and must enclose the tap by that much (diff/tap.22). Its top stays 0.185 um below the hvntm band (hvntm.6a), so the tap is 0.23 um tall and each licon has 0.03 um of tap above and below it. The kit asks only that a tap's licon lie inside the tap (licon.6) with 0.12 um of tap beyond it along the tap (licon.7); the 0.04 um of licon.5a applies to diffusion.

scrl_fill_1 is one site wide and holds the rails, clock tracks, n-well, thick-oxide layer and the implant bands.

## Beside the kit's cells

The kit's thick-oxide cell library, sky130_fd_sc_hvl, is not installed on this machine. `ls $PDK_ROOT/sky130A/libs.ref` lists sky130_fd_io, sky130_fd_pr, sky130_fd_sc_hd and sky130_sram_macros, and no sky130_fd_sc_hvl Liberty file lies anywhere under PDK_ROOT (only its qflow and OpenLane settings). We therefore compare with the 1.8 V thin-oxide cells of sky130_fd_sc_hd, read in place from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (tt 25 C), against ours at 3.3 V and tt 27 C. The ratios show what the thick-oxide devices, the higher supply and the pass devices cost against the kit's thin-oxide logic. They do not compare our cells with a thick-oxide cell of the kit.

scrl_nand2dr_1 stands beside `sky130_fd_sc_hd__nand2_1` plus `sky130_fd_sc_hd__and2_1`, the pair that gives both polarities from single-rail inputs. Its row takes the sum of the two kit areas and the slowest arc of either kit cell. Output by output, Y rises in 229.7 ps against 175.0 ps for the kit's nand2 and falls in 295.1 ps against 129.2 ps, and Y_N rises in 353.0 ps against 204.2 ps for the kit's and2 and falls in 210.7 ps against 254.8 ps, the one figure where our cell is faster, because the kit's and2 is two stages. The kit pair needs no complement of its inputs, which in our library the driving row must supply. scrl_oai21_1 and scrl_aoi22_1 stand beside `sky130_fd_sc_hd__o21ai_1` and `sky130_fd_sc_hd__a22oi_1`. scrl_aoi22_1 is 4.68 times the kit's area, more than any other cell, because of its two inverters and five pass devices, while its slowest rise is only 1.12 times the kit's. Its slowest rise, from A1 with B1 low and B2 high, passes through one pfet of each pair in series.

Each row pairs one of our cells with the kit's cell of the same function. Area is the Liberty `area`. Delays are cell_rise and cell_fall (50 %) at an input transition of 0.2 ns into 10 fF, interpolated bilinearly in each table. For a multi-input cell each delay is the slowest arc over all inputs and `when` groups, named in parentheses. Ratios are ours over the kit's. The table was printed by `python -m scrl.libtable kit` from lib/scrl__tt_027C_3v30.lib as committed at commit 151681e, whose rows of the other cells are those that `make views` wrote for commit 271828f. Where our cell stands for a pair of kit cells, the kit columns give the sum of their areas and the slowest arc of either.

| cell | kit cell | area (um2) | kit area (um2) | area ratio | rise (ps) | kit rise (ps) | rise ratio | fall (ps) | kit fall (ps) | fall ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| scrl_inv_1 | sky130_fd_sc_hd__inv_1 | 5.8608 | 3.7536 | 1.56 | 186.8 | 155.5 | 1.20 | 169.0 | 107.6 | 1.57 |
| scrl_inv_2 | sky130_fd_sc_hd__inv_2 | 9.768 | 3.7536 | 2.60 | 132.7 | 122.3 | 1.09 | 113.0 | 71.2 | 1.59 |
| scrl_inv_4 | sky130_fd_sc_hd__inv_4 | 15.6288 | 6.256 | 2.50 | 101.2 | 106.5 | 0.95 | 81.0 | 51.3 | 1.58 |
| scrl_nand2_1 | sky130_fd_sc_hd__nand2_1 | 13.6752 | 3.7536 | 3.64 | 227.1 (B) | 175.0 (B) | 1.30 | 292.5 (B) | 129.2 (A) | 2.26 |
| scrl_nor2_1 | sky130_fd_sc_hd__nor2_1 | 13.6752 | 3.7536 | 3.64 | 347.5 (B) | 241.6 (A) | 1.44 | 208.3 (B) | 111.9 (A) | 1.86 |
| scrl_aoi21_1 | sky130_fd_sc_hd__a21oi_1 | 19.536 | 5.0048 | 3.90 | 372.8 (B1 when A1&!A2) | 296.7 (A2) | 1.26 | 292.1 (A2) | 141.8 (A2) | 2.06 |
| scrl_oai21_1 | sky130_fd_sc_hd__o21ai_1 | 19.536 | 5.0048 | 3.90 | 367.3 (A2) | 275.2 (A1) | 1.33 | 331.3 (B1 when !A1&A2) | 147.3 (B1) | 2.25 |
| scrl_aoi22_1 | sky130_fd_sc_hd__a22oi_1 | 35.1648 | 7.5072 | 4.68 | 371.4 (A1 when A2&!B1&B2) | 332.9 (A2) | 1.12 | 295.4 (B2 when !A1&!A2&B1) | 161.9 (A1) | 1.82 |
| scrl_nand2dr_1 | sky130_fd_sc_hd__nand2_1 + sky130_fd_sc_hd__and2_1 | 25.3968 | 10.0096 | 2.54 | 353.0 (B_N to Y_N) | 204.2 (sky130_fd_sc_hd__and2_1 A to X) | 1.73 | 295.1 (B to Y) | 254.8 (sky130_fd_sc_hd__and2_1 B to X) | 1.16 |
| scrl_tie_1 | sky130_fd_sc_hd__conb_1 | 7.8144 | 3.7536 | 2.08 | no arc[^kit1] | no arc[^kit2] | —[^kit1] | no arc[^kit1] | no arc[^kit2] | —[^kit1] |

[^kit1]: scrl_tie_1 has no input pin and so no timing arc.
[^kit2]: sky130_fd_sc_hd__conb_1 has no input pin and so no timing arc.
