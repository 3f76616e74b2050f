* SCRL charge-recovery bench of scrl_aoi21_1: driven cell, relaxed load and relaxed load-of-load
* The sources of benches/recovery_circuit.inc and the sweep of benches/recovery_sweep.inc. The
* load's inputs are all tied to the driver's output, and the load-of-load is an inverter, so that
* the only floating nodes are those of one relaxed inverter and the load's inner nodes.
.include "benches/recovery_circuit.inc"

* DRIVER, RELAXED LOAD, RELAXED LOAD-OF-LOAD
xd in1 in2 in3 y pcp pcn vnw vsub scrl_aoi21_1
xl y y y yl rp rn vnw vsub scrl_aoi21_1
xll yl yll rp2 rn2 vnw vsub scrl_inv_1
.ic v(yl)={ic1} v(yll)={ic2} v(xl.xn)={ic3} v(xl.xp)={ic4}

* TRIODE PROBE
* Draws a slow current ramp through the on path of the driver for the triode estimate, and
* stays at zero otherwise.
itri y 0 pwl(0 0 1 0)

.control
set cellname = scrl_aoi21_1
set nodes = ( y yl yll xd.xn xd.xp xl.xn xl.xp )
set floating = ( yl yll xl.xn xl.xp )
* vector bits: A1 is bit 0, A2 bit 1, B1 bit 2
let nvectors = 8
let levels = 0*vector(8)
let levels[0] = 1
let levels[1] = 1
let levels[2] = 1
let levels[3] = 0
let levels[4] = 0
let levels[5] = 0
let levels[6] = 0
let levels[7] = 0
* CI screens only these candidates, the worst vectors of each level in the full screen of
* signoff sim signoff/scrl.toml recovery_aoi21 --corner tt|ss --at fullscreen=1 at commit
* 5f52276-dirty, on the extracted layout: 0 and 3 at tt 27 C, 2 and 3 at ss 125 C.
set candidates1 = ( 0 2 )
set candidates0 = ( 3 )
let noise_floor = 0
let xcheck = 0
let chgtol_bench = 1e-16
.endc

.include "benches/recovery_sweep.inc"

.control
quit
.endc
.end
