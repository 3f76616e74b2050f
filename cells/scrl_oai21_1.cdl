* SCRL OR-AND-invert: Y = !((A1 | A2) & B1), pull-up fed from PC_P and pull-down from PC_N
* Pass devices keep both inner nodes on a device that conducts their level well:
* MN3 takes xp down with xn when A2 and B1 are high and A1 low; MP3 takes xn up whenever B1 is low;
* MP4 takes xp up with xn when B1 is low and A2 high, where MN3 alone would stop short.
.SUBCKT scrl_oai21_1 A1 A2 B1 Y PC_P PC_N VNW VSUB
*.PININFO A1:I A2:I B1:I Y:O PC_P:P PC_N:G VNW:P VSUB:G
MP0 Y B1 PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP1 Y A1 xp VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP2 xp A2 PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP3 xn B1 PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP4 xp B1 xn VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN0 xn B1 PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN1 Y A1 xn VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN2 Y A2 xn VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN3 xp A2 xn VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
.ENDS
