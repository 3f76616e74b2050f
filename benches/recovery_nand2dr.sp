* SCRL charge-recovery bench of scrl_nand2dr_1: driven cell, relaxed load and relaxed load-of-load
* The sources of benches/recovery_circuit.inc and the sweep of benches/recovery_sweep.inc. The
* load is a relaxed scrl_nand2dr_1 that takes Y on A and B and Y_N on A_N and B_N, as the next
* dual-rail gate of a chain would. Its input pairs then stay complementary, and each driver output
* drives both inputs of one half of the load: Y the gates that Y of the nand2 bench drives, Y_N
* those of the nor2 bench. Each load output drives an inverter of its own, so that both are loaded
* alike and the floating nodes are the two relaxed inverters and the load's outputs and inner nodes.
.include "benches/recovery_circuit.inc"

* DRIVER, RELAXED LOAD, RELAXED LOAD-OF-LOAD
xd in1 in1n in2 in2n y yn pcp pcn vnw vsub scrl_nand2dr_1
xl y yn y yn yl yln rp rn vnw vsub scrl_nand2dr_1
xll yl yll rp2 rn2 vnw vsub scrl_inv_1
xlln yln ylln rp2 rn2 vnw vsub scrl_inv_1
.ic v(yl)={ic1} v(yln)={ic2} v(yll)={ic3} v(ylln)={ic4} v(xl.xn)={ic5} v(xl.xp)={ic6}

* COMPLEMENT INPUTS
* A_N and B_N have sources of their own through the same 100 ohm, driven to the inverse of A and B.
vin1n in1ns 0 pwl(0 0 1 0)
rin1n in1ns in1n 100
vin2n in2ns 0 pwl(0 0 1 0)
rin2n in2ns in2n 100

* TRIODE PROBES
* Draw a slow current ramp through the on path of each driver output for the triode estimate,
* and stay at zero otherwise.
itri y 0 pwl(0 0 1 0)
itrin yn 0 pwl(0 0 1 0)

.control
set cellname = scrl_nand2dr_1
set nodes = ( y yn yl yln yll ylln xd.xn xd.xp xl.xn xl.xp )
set floating = ( yl yln yll ylln xl.xn xl.xp )
* vector bits: A is bit 0, B is bit 1, and A_N and B_N are their inverses
let nvectors = 4
let levels = 0*vector(4)
let levels[0] = 1
let levels[1] = 1
let levels[2] = 1
let levels[3] = 0
* CI screens only these candidates, the worst vectors of each level in the full screens of
* signoff sim signoff/scrl.toml recovery_nand2dr --corner tt|ss --at fullscreen=1 at commit
* 9dcc55b-dirty, on the extracted layout: 1 and 3 at tt 27 C, 2 and 3 at ss 125 C.
set candidates1 = ( 1 2 )
set candidates0 = ( 3 )
set complement_inputs = ( 1 2 )
set complement_output
let noise_floor = 0
let xcheck = 0
* At tt 27 C the 1e-16 of the other decks stopped the level-1 split of a 32 ps ramp with "timestep
* too small", and the 1e-17 of the nor2 deck stopped the level-0 lead-in merge of a 1 ns ramp.
let chgtol_bench = 3e-17
.endc

.include "benches/recovery_sweep.inc"

.control
quit
.endc
.end
