* The dual-rail NAND2 with the gate of its pass device MP2 on A_N instead of B. MP2 still holds xn
* wherever A is high in a legal state. With A and A_N both high and B low xn hangs on MN0 alone, and
* with both low and B high MP0, MP2 and MN1 join PC_P to PC_N, but neither state is legal.
.SUBCKT scrl_nand2dr_1 A A_N B B_N Y Y_N PC_P PC_N VNW VSUB
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC_P:P PC_N:G VNW:P VSUB:G
MP0 Y A PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP1 Y B PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP2 Y A_N xn VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN0 Y A xn VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN1 xn B PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MP3 xp B_N PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP4 Y_N A_N xp VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN2 Y_N A_N PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN3 Y_N B_N PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN4 Y_N B_N xp VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
.ENDS
