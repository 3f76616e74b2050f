* SCRL charge-recovery bench of scrl_inv_4: driven cell, relaxed load and relaxed load-of-load
* The sources of benches/recovery_circuit.inc and the sweep of benches/recovery_sweep.inc, with
* every stage of the same cell, as in benches/recovery.sp.
.include "benches/recovery_circuit.inc"

* DRIVER, RELAXED LOAD, RELAXED LOAD-OF-LOAD
xd in1 y pcp pcn vnw vsub scrl_inv_4
xl y yl rp rn vnw vsub scrl_inv_4
xll yl yll rp2 rn2 vnw vsub scrl_inv_4
.ic v(yl)={ic1} v(yll)={ic2}

* TRIODE PROBE
* Draws a slow current ramp through the on path of the driver for the triode estimate, and
* stays at zero otherwise.
itri y 0 pwl(0 0 1 0)

.control
set cellname = scrl_inv_4
set nodes = ( y yl yll )
set floating = ( yl yll )
let nvectors = 2
let levels = 0*vector(2)
let levels[0] = 1
let levels[1] = 0
let noise_floor = 0
let xcheck = 0
let chgtol_bench = 1e-16
.endc

.include "benches/recovery_sweep.inc"

.control
quit
.endc
.end
