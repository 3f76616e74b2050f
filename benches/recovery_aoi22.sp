* SCRL charge-recovery bench of scrl_aoi22_1: driven cell, relaxed load and relaxed load-of-load
* The sources of benches/recovery_circuit.inc and the sweep of benches/recovery_sweep.inc. The
* load's inputs are all tied to the driver's output, and the load-of-load is an inverter, so that
* the only floating nodes are those of one relaxed inverter and the load's inner nodes.
.include "benches/recovery_circuit.inc"

* DRIVER, RELAXED LOAD, RELAXED LOAD-OF-LOAD
xd in1 in2 in3 in4 y pcp pcn vnw vsub scrl_aoi22_1
xl y y y y yl rp rn vnw vsub scrl_aoi22_1
xll yl yll rp2 rn2 vnw vsub scrl_inv_1
.ic v(yl)={ic1} v(yll)={ic2} v(xl.xa)={ic3} v(xl.xb)={ic4} v(xl.xp)={ic5} v(xl.na)={ic6} v(xl.nb)={ic7}

* FOURTH INPUT
* It stays out of benches/recovery_circuit.inc, so that the three-input decks keep their matrix
* order. At commit 271828f, with vin4 there, the recovery_inv_2 run of make datasheet at tt 27 C
* stopped with "timestep too small".
vin4 in4s 0 pwl(0 0 1 0)
rin4 in4s in4 100

* TRIODE PROBE
* Draws a slow current ramp through the on path of the driver for the triode estimate, and
* stays at zero otherwise.
itri y 0 pwl(0 0 1 0)

.control
set cellname = scrl_aoi22_1
set nodes = ( y yl yll xd.xa xd.xb xd.xp xd.na xd.nb xl.xa xl.xb xl.xp xl.na xl.nb )
set floating = ( yl yll xl.xa xl.xb xl.xp xl.na xl.nb )
* vector bits: A1 is bit 0, A2 bit 1, B1 bit 2, B2 bit 3
let nvectors = 16
let levels = 0*vector(16)
let levels[0] = 1
let levels[1] = 1
let levels[2] = 1
let levels[3] = 0
let levels[4] = 1
let levels[5] = 1
let levels[6] = 1
let levels[7] = 0
let levels[8] = 1
let levels[9] = 1
let levels[10] = 1
let levels[11] = 0
let levels[12] = 0
let levels[13] = 0
let levels[14] = 0
let levels[15] = 0
* CI screens only these candidates, the worst vectors of each level in the full screens of
* make datasheet at commit 271828f (signoff sim --at perdecade=5 --at fullscreen=1), at tt 27 C and
* at ss 125 C alike.
set candidates1 = ( 5 )
set candidates0 = ( 13 )
set fourth_input
let noise_floor = 0
let xcheck = 0
let chgtol_bench = 1e-16
.endc

.include "benches/recovery_sweep.inc"

.control
quit
.endc
.end
