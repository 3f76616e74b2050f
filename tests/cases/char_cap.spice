* 5 fF on the input and an ideal follower on the output
.subckt char_cap A Y PC_P PC_N VNW VSUB
C1 A VSUB 5f
E1 Y PC_N A PC_N 1
.ends
