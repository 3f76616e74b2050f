* SCRL charge-recovery bench of scrl_aoi21_1: driven cell, relaxed load and relaxed load-of-load
* The test circuit and sweep of benches/recovery.sp. The load's inputs are all tied to the driver's
* output, and its load-of-load is an inverter, so that the only floating nodes are those of one relaxed
* inverter and the load's inner nodes.
.param ic1=1.65 ic2=1.65 ic3=1.65 ic4=1.65 ic5=1.65 ic6=1.65 perdecade=2
.csparam perdecade={perdecade}

* POWER CLOCKS AND BIAS
vpcp pcp 0 pwl(0 {vdd} 1 {vdd})
vpcn pcn 0 pwl(0 0 1 0)
vrp rp 0 {vdd/2}
vrn rn 0 {vdd/2}
vrp2 rp2 0 {vdd/2}
vrn2 rn2 0 {vdd/2}
vnw vnw 0 {vdd}
vsub vsub 0 0

* INPUTS
* The 100 ohm stands for the output of the stage before. With ideal sources on the gates the
* input branch currents stopped ngspice with "timestep too small" at the fastest ramps.
vin1 in1s 0 pwl(0 0 1 0)
vin2 in2s 0 pwl(0 0 1 0)
vin3 in3s 0 pwl(0 0 1 0)
rin1 in1s in1 100
rin2 in2s in2 100
rin3 in3s in3 100

* DRIVER, RELAXED LOAD, RELAXED LOAD-OF-LOAD
xd in1 in2 in3 y pcp pcn vnw vsub scrl_aoi21_1
xl y y y yl rp rn vnw vsub scrl_aoi21_1
xll yl yll rp2 rn2 vnw vsub scrl_inv_1
.ic v(yl)={ic1} v(yll)={ic2} v(xl.xn)={ic3} v(xl.xp)={ic4}

* TRIODE PROBE
itri y 0 pwl(0 0 1 0)

.control
set cellname = scrl_aoi21_1
set nodes = ( y yl yll xd.xn xd.xp xl.xn xl.xp )
set floating = ( yl yll xl.xn xl.xp )
* vector bits: A1 is bit 0, A2 bit 1, B1 bit 2
let nvectors = 8
let levels = vector(8)
let levels[0] = 1
let levels[1] = 1
let levels[2] = 1
let levels[3] = 0
let levels[4] = 0
let levels[5] = 0
let levels[6] = 0
let levels[7] = 0
let noise_floor = 0
let xcheck = 0
.endc

.include "benches/recovery_sweep.inc"

.control
quit
.endc
.end
