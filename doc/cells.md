# Cell notes

## Row

Every row cell is drawn in the template of `template/row.toml`. The nfet sits in the lower part of the row and the pfet in the upper part, under the n-well, which starts at y = 1.67 um and runs to the top edge. The gate contact of each input lies between them, on met1 track 4 (y = 1.665 um), and the input pin is its li1 pad. The power clocks run on met2 across the full cell width, PC_N on met1 track 2 (y = 0.925 um) and PC_P on track 7 (y = 2.775 um), and each device source reaches its track through an li1, mcon, met1 and via stack. The met1 rails are 0.60 um wide, centred on the cell edges, and carry only VSUB and VNW.

| y span (um) | layer | contents |
|---|---|---|
| 0 to 0.535 | psdm | substrate taps (0.14 to 0.41) |
| 0.535 to 1.87 | nsdm | nfet diffusion (0.78 to 1.33), hvntm band 0.595 to 1.515 |
| 1.87 to 3.355 | psdm | pfet diffusion (2.00 to 3.22) |
| 3.355 to 4.07 | nsdm | n-well taps (3.49 to 3.74) |

The bands run the full width of every cell, tap and fill included, so a flipped row and any neighbour continue them. The rails are wider than the kit's 0.48 um because a tap's mcons must sit half an mcon space off the edge, where the next row's tap faces them, and still be enclosed by the rail.

## scrl_inv_1

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| pfet_g5v0d10v5, Y to PC_P | 1.22 | 0.5 | 1 |
| nfet_g5v0d10v5, Y to PC_N | 0.55 | 0.5 | 1 |

The cell is three sites wide (1.44 um by 4.07 um, 5.8608 um2), the same as the kit's thick-oxide inverter. The widths fill the two device regions of the template. With them the inverter is balanced in the energized static state:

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

Both cells pass signoff's drc, abutment, lvs, pex, lef, original, logic, liberty and arcs checks at tt 27 C and ss 125 C, in `signoff run signoff/scrl.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs` at commit 2834421 with the Liberty of that commit copied to `lib/`. The routed check fails until the block uses them.

The delays below are read from `build/lib/scrl__tt_027C_3v30.lib` and `build/lib/scrl__ss_125C_3v30.lib`, which `make verilog` (through `make liberty`) wrote at commit 2834421. They are the cell_rise and cell_fall entries at an input slew of 0.2 ns and loads of 10 fF and 100 fF, which are all points of the tables, so nothing is interpolated. The figure in parentheses is the delay of scrl_inv_1 over that of the cell.

| cell | edge | tt 27 C, 10 fF (ps) | tt 27 C, 100 fF (ps) | ss 125 C, 10 fF (ps) | ss 125 C, 100 fF (ps) |
|---|---|---|---|---|---|
| scrl_inv_1 | rise | 186.8 | 1009.7 | 212.9 | 1235.4 |
| scrl_inv_1 | fall | 169.0 | 950.1 | 211.6 | 1267.2 |
| scrl_inv_2 | rise | 132.6 (1.41) | 548.3 (1.84) | 148.6 (1.43) | 662.0 (1.87) |
| scrl_inv_2 | fall | 113.0 (1.50) | 512.2 (1.86) | 144.1 (1.47) | 675.3 (1.88) |
| scrl_inv_4 | rise | 101.2 (1.85) | 320.4 (3.15) | 112.3 (1.90) | 378.9 (3.26) |
| scrl_inv_4 | fall | 81.0 (2.09) | 295.9 (3.21) | 106.6 (1.98) | 383.0 (3.31) |

At 100 fF scrl_inv_4 is 3.2 to 3.3 times faster than scrl_inv_1. The part of the delay that grows with load, taken as the slope from 10 fF to 100 fF, falls by 3.6 to 3.8 times, close to the four times of the drive. A part that does not scale with the fingers keeps the whole ratio lower. Into 0.5 fF scrl_inv_4 still takes 39 to 64 ps, of which 28 to 37 ps remain at an input slew of 0.02 ns, and the rest comes from the 0.2 ns input ramp. With a 0.02 ns input slew the ratio at 100 fF is 3.6 at both corners. At 10 fF the fixed part dominates, and the ratio is only 1.8 to 2.1.

## Series stacks and pass devices

A static gate with a series stack has an inner node that, for some inputs, is joined to the output or a rail only through a device of the wrong kind: an nfet asked to pass a high level or a pfet asked to pass a low one. The node then follows the output only to a threshold from the rail and lags behind it for the rest of the ramp, so charge crosses a large drop and the loss does not fall with ramp time. This is the case of "Reversibility for Efficient Computing", section 6.6.4, and its fix is a pass device of the other kind that is on in exactly those input states.

We work out every such case by listing, for each inner node and each input state of the schematic, the devices that are on. The listings below were made with a short switch-level script, which is not kept in the project. A node is clean when it is isolated (it stays at null) or joined to its level through a chain of devices of the right kind (pfets to PC_P, nfets to PC_N). A pass device must also leave the function alone and never join PC_P to PC_N.

## scrl_nand2_1

| device | kind | from | to | gate |
|---|---|---|---|---|
| MP0 | pfet_g5v0d10v5 | Y | PC_P | A |
| MP1 | pfet_g5v0d10v5 | Y | PC_P | B |
| MP2 | pfet_g5v0d10v5, pass device | Y | xn | B |
| MN0 | nfet_g5v0d10v5 | Y | xn | A |
| MN1 | nfet_g5v0d10v5 | xn | PC_N | B |

Every pfet has W 1.22 um and every nfet W 0.55 um, with L 0.5 um. With A high and B low, xn is joined to Y only through MN0, an nfet passing a high level. MP2 is on in exactly the states where B is low, and then Y is high, so it always passes a high level. With B high it is off and MN1 holds xn at PC_N. This is the device of section 6.6.4 (its figure 6-15).

The cell is seven sites wide (3.36 um by 4.07 um, 13.6752 um2). The kit's thick-oxide nand2_1 is five sites (2.40 um). The extra width is the pass device. Each row is one diffusion, and the pfet row (Y, A, PC_P, B, Y, B, xn) has three gates, so it is 2.63 um long. With half the 0.30 um diffusion spacing kept at each side edge it needs 2.93 um, which is more than six sites. For the same reason MP2 has the pfet row's W of 1.22 um rather than the 0.42 um of the design review. It adds about 2.5 fF to B (6.03 fF against 3.52 fF on A at tt).

A and B are each one poly column through both rows, with the pin on met1 track 4. The gate of MP2 joins the B column above the pfets. Y joins the nfet drain and the pfet drain of column 0 in the gap, and the second pfet drain over the top of the pfets. xn runs under the nfets and up the right side to MP2.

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

The cell is ten sites wide (4.80 um by 4.07 um, 19.536 um2), against seven (3.36 um) for the kit's thick-oxide a21oi_1. It has nine devices where a plain aoi21 has six. The nfet row (PC_N, B1, Y, A1, xn, A2, PC_N, B1, xp, B1, xn) has five gates in one diffusion, 4.19 um long, and 4.49 um with the edge spacing. The pfet row (PC_P, B1, xp, A1, Y, A2, xp, A2, xn) has four.

B1, A1 and A2 each cross both rows on one poly column. The nfet gates of MN3 and MN4 join B1 under the nfets, and the gate of MP3 joins A2 over the pfets. The B1 pin is on met1 track 4 in the gap. A1 and A2 have their poly contacts above the pfets, with their pins on met1 track 9 (y = 3.515 um), because the gap between the rows carries Y and xp across the A columns. The two pfet strips of xp are joined on met1 under the PC_P track, where the clock's met2 already keeps the router out.

## Inner nodes at a 100 ns ramp

`tests/test_inner_node.py` runs each cell's schematic through two Bennett cycles at tt 27 C: the inputs ramp from null to their levels, PC_P and PC_N split over 100 ns, hold for 20 ns and merge, and the inputs return to null. Y carries 3 fF. The runs without pass devices are patches under `tests/faults/` that the test applies to a copy of the schematic. The table gives the inner nodes at the end of the second hold and the energy drawn from all sources over the second cycle, from the run at commit 8f7e619.

| cell | state | schematic | xn (V) | xp (V) | energy per cycle (aJ) |
|---|---|---|---|---|---|
| scrl_nand2_1 | A B = 1 0 | with MP2 | 3.300 | | 42.4 |
| scrl_nand2_1 | A B = 1 0 | without MP2 | 2.443 | | 89.2 |
| scrl_aoi21_1 | 1 0 0 | with pass devices | 3.300 | 3.300 | 120.8 |
| scrl_aoi21_1 | 1 0 0 | without MP3, MN3, MN4 | 2.442 | 3.300 | 136.7 |
| scrl_aoi21_1 | 0 0 1 | with pass devices | 0.000 | 0.000 | 22.2 |
| scrl_aoi21_1 | 0 0 1 | without MP3, MN3, MN4 | 0.137 | 1.027 | 141.2 |
| scrl_aoi21_1 | 0 0 1 | without MN4 | 1.036 | 0.000 | 127.2 |

Without MP3, xn floats in state 0 0 1, so its 0.137 V is leakage, not a level. The test holds each inner node within 0.1 V of its rail with the pass devices and more than 0.1 V away without them. The nodes start at null by an initial condition, because every device is off at null and the operating point alone leaves them where leakage balances. These runs are on the schematic. The energy against ramp time of every input state, on the extracted netlist, belongs to the recovery bench, which is not built yet.

## Liberty figures of the gates

From the Liberty files of commit 3b32fab, which `make liberty` wrote, with delays at an input slew of 0.2 ns and a load of 10 fF:

| cell | arc | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |
|---|---|---|---|---|---|
| scrl_nand2_1 | A to Y | 200.9 | 248.1 | 231.0 | 336.9 |
| scrl_nand2_1 | B to Y | 227.0 | 292.5 | 264.3 | 409.3 |
| scrl_aoi21_1 | A1 to Y | 293.4 | 239.9 | 353.5 | 324.3 |
| scrl_aoi21_1 | A2 to Y | 292.3 | 292.1 | 357.8 | 404.3 |
| scrl_aoi21_1 | B1 to Y, A1 A2 = 0 0 | 355.4 | 168.2 | 432.3 | 211.5 |
| scrl_aoi21_1 | B1 to Y, A1 A2 = 0 1 | 366.9 | 136.9 | 445.5 | 173.6 |
| scrl_aoi21_1 | B1 to Y, A1 A2 = 1 0 | 372.9 | 165.0 | 460.0 | 207.1 |

| cell | pin | capacitance at tt (fF) |
|---|---|---|
| scrl_nand2_1 | A | 3.52 |
| scrl_nand2_1 | B | 6.03 |
| scrl_aoi21_1 | A1 | 3.67 |
| scrl_aoi21_1 | A2 | 5.78 |
| scrl_aoi21_1 | B1 | 6.73 |

The B1 arc has three timing groups, one for each state of A1 and A2 that lets B1 through, with `when` conditions. The series stacks make the falls of scrl_nand2_1 (two nfets) and the rises of scrl_aoi21_1 (two pfets) slower than those of scrl_inv_1, which are 169.0 ps and 186.8 ps at tt.

## scrl_tap_1 and scrl_fill_1

scrl_tap_1 is three sites wide. Its n-well tap and substrate tap are kept 0.33 um from the side edges, because a row ends on a tap and the n-well must enclose the n-tap by that much there. Two sites are too few: the licon of a tap needs 0.12 um of tap beyond it in one direction, which neither direction of a 0.30 um tap gives. The clock tracks pass through without a connection.

scrl_fill_1 is one site wide and holds the rails, clock tracks, n-well, thick-oxide layer and the implant bands.
