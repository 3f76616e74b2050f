* Tie without devices: HI through 10 kohm from PC_P, LO through 10 kohm from PC_N, and two known leaks
.subckt char_tie HI LO PC_P PC_N VNW VSUB
R1 HI PC_P 10k
R2 LO PC_N 10k
R3 PC_P PC_N 1g
R4 VNW VSUB 2g
C1 HI VSUB 2f
C2 LO VSUB 2f
.ends
