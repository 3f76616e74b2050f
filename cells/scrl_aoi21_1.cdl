* SCRL AND-OR-invert: Y = !((A1 & A2) | B1), pull-up fed from PC_P and pull-down from PC_N
* Pass devices keep both inner nodes on a device that conducts their level well:
* MP3 carries xn up with A1 high and A2, B1 low; MN3 takes xp down whenever B1 is high;
* MN4 takes xn down with xp when B1 is high and A1 low, where MP3 alone would stop short.
.SUBCKT scrl_aoi21_1 A1 A2 B1 Y PC_P PC_N VNW VSUB
*.PININFO A1:I A2:I B1:I Y:O PC_P:P PC_N:G VNW:P VSUB:G
MP0 xp B1 PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP1 Y A1 xp VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP2 Y A2 xp VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP3 xn A2 xp VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN0 Y B1 PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN1 Y A1 xn VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN2 xn A2 PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN3 xp B1 PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN4 xn B1 xp VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
.ENDS
