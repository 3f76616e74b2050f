* 10 kohm from input to output and 10 fF on the output
.subckt char_rc A Y PC_P PC_N VNW VSUB
R1 A Y 10k
C1 Y VSUB 10f
.ends
