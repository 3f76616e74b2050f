* Ideal inverter behind 100 kohm, with a diode path of 2 kohm that only pulls the output down
.subckt char_slow_rise A Y PC_P PC_N VNW VSUB
E1 X PC_N PC_P A 1
R1 X Y 100k
D1 Y M fast
R2 M X 2k
C1 Y VSUB 5f
.model fast D(IS=1e-14)
.ends
