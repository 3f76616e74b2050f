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

## scrl_tap_1 and scrl_fill_1

scrl_tap_1 is three sites wide. Its n-well tap and substrate tap are kept 0.33 um from the side edges, because a row ends on a tap and the n-well must enclose the n-tap by that much there. Two sites are too few: the licon of a tap needs 0.12 um of tap beyond it in one direction, which neither direction of a 0.30 um tap gives. The clock tracks pass through without a connection.

scrl_fill_1 is one site wide and holds the rails, clock tracks, n-well, thick-oxide layer and the implant bands.
