* Switch inverter: PC_P charges the output through 1 kohm while A is under 1 V, PC_N discharges it while A is over 2.3 V
.subckt char_switched A Y PC_P PC_N VNW VSUB
S1 Y PC_P PC_P A pass
S2 Y PC_N A PC_N pass
C1 Y VSUB 5f
.model pass SW(vt=1.65 vh=0.65 ron=1k roff=1e12)
.ends
