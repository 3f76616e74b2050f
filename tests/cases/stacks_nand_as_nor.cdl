* The NAND2 schematic, with its pass device, under the name of the NOR2
.SUBCKT scrl_nor2_1 A B Y PC_P PC_N VNW VSUB
*.PININFO A:I B:I Y:O PC_P:P PC_N:G VNW:P VSUB:G
MP0 Y A PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP1 Y B PC_P VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MP2 Y B xn VNW sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5 m=1
MN0 Y A xn VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
MN1 xn B PC_N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 m=1
.ENDS
