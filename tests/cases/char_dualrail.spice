* Dual-rail follower pair: Y follows (A - A_N + PC_P) / 2 through 10 kohm and Y_N follows (A_N - A + PC_P) / 2
* through 20 kohm, so an output crosses half the supply only while its input and the partner switch together.
* 5 fF on A, 3 fF on A_N, and 1 Gohm from PC_P to PC_N while A is high.
.subckt char_dualrail A A_N Y Y_N PC_P PC_N VNW VSUB
B1 ya PC_N V=(v(A)-v(A_N)+v(PC_P))/2
R1 ya Y 10k
C1 Y VSUB 10f
B2 yb PC_N V=(v(A_N)-v(A)+v(PC_P))/2
R2 yb Y_N 20k
C2 Y_N VSUB 10f
C3 A VSUB 5f
C4 A_N VSUB 3f
S1 PC_P PC_N A PC_N leak
.model leak SW(vt=1.65 vh=0 ron=1g roff=1e16)
.ends
