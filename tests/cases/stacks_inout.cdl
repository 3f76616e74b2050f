* Inverter whose output is declared inout
.SUBCKT scrl_inv_1 A Y PC_P PC_N VNW VSUB
*.PININFO A:I Y:B PC_P:P PC_N:G VNW:P VSUB:G
MP0 Y A PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN0 Y A PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
.ENDS
