* SCRL tie cell: HI = 1 and LO = 0 while the clock pair is energized, both at null while it is relaxed
* The gates sit on the static rails, so each device stays on and its output follows its clock.
.SUBCKT scrl_tie_1 HI LO PC_P PC_N VNW VSUB
*.PININFO HI:O LO:O PC_P:P PC_N:G VNW:P VSUB:G
MP0 HI VSUB PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN0 LO VNW PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
.ENDS
