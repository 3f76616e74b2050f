* Output held at PC_N, so it never follows the input
.subckt char_stuck A Y PC_P PC_N VNW VSUB
C1 A VSUB 2f
R1 Y PC_N 1k
.ends
