* SCRL two-by-two AND-OR-invert: Y = !((A1 & A2) | (B1 & B2)), pull-up fed from PC_P and pull-down from PC_N
* No single input level makes Y high, so the inner nodes of the nfet stacks are held through two
* inverters inside the cell: na is !A2 and nb is !B2. MP6 and MP7 join xa to na whenever B1 or B2
* is low, MP8 and MP9 join xb to nb whenever A1 or A2 is low, and MN6 takes xp down through na
* when A1 and A2 are high.
.SUBCKT scrl_aoi22_1 A1 A2 B1 B2 Y PC_P PC_N VNW VSUB
*.PININFO A1:I A2:I B1:I B2:I Y:O PC_P:P PC_N:G VNW:P VSUB:G
MP0 xp A1 PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP1 xp A2 PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP2 Y B1 xp VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP3 Y B2 xp VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP4 na A2 PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP5 nb B2 PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP6 xa B1 na VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP7 xa B2 na VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP8 xb A1 nb VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP9 xb A2 nb VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN0 Y A1 xa VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN1 xa A2 PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN2 Y B1 xb VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN3 xb B2 PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN4 na A2 PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN5 nb B2 PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN6 xp A1 na VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
.ENDS
