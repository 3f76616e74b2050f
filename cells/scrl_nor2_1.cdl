* SCRL 2-input NOR: Y = !(A | B), pull-up fed from PC_P and pull-down from PC_N
* MN2 is the pass device across the inner node xp of the pfet stack: with A low and B high it
* carries xp all the way down to Y, where MP1 alone would stop a threshold above it.
.SUBCKT scrl_nor2_1 A B Y PC_P PC_N VNW VSUB
*.PININFO A:I B:I Y:O PC_P:P PC_N:G VNW:P VSUB:G
MP0 xp B PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP1 Y A xp VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN0 Y A PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN1 Y B PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN2 Y B xp VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
.ENDS
