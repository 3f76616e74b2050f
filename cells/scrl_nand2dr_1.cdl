* SCRL dual-rail 2-input NAND: Y = !(A & B) and Y_N = !(A_N | B_N), both single stages fed from PC_P and PC_N
* The inputs come in complementary pairs (A, A_N) and (B, B_N), so Y_N is the AND of A and B without
* an inverter on Y. MP2 carries the inner node xn of the nfet stack to Y with A high and B low, and
* MN4 carries the inner node xp of the pfet stack to Y_N in the same state, where A_N is low and B_N high.
.SUBCKT scrl_nand2dr_1 A A_N B B_N Y Y_N PC_P PC_N VNW VSUB
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC_P:P PC_N:G VNW:P VSUB:G
MP0 Y A PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP1 Y B PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP2 Y B xn VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN0 Y A xn VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN1 xn B PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MP3 xp B_N PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP4 Y_N A_N xp VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN2 Y_N A_N PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN3 Y_N B_N PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN4 Y_N B_N xp VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
.ENDS
