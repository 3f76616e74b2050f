* SCRL charge-recovery bench of scrl_inv_1: driven cell, relaxed load and relaxed load-of-load
* Test circuit of "Adiabatic CMOS: Limits of Reversible Energy Recovery and First Steps for
* Design Automation", section 4.1. ngspice's .if cannot be used to select parts of a deck that
* reads the kit's models, so each cell has its own deck around the sources of
* benches/recovery_circuit.inc and the sweep of benches/recovery_sweep.inc.
.include "benches/recovery_circuit.inc"

* DRIVER, RELAXED LOAD, RELAXED LOAD-OF-LOAD
xd in1 y pcp pcn vnw vsub scrl_inv_1
xl y yl rp rn vnw vsub scrl_inv_1
xll yl yll rp2 rn2 vnw vsub scrl_inv_1
.ic v(yl)={ic1} v(yll)={ic2}

* TRIODE PROBE
* Draws a slow current ramp through the on path of the driver for the triode estimate, and
* stays at zero otherwise.
itri y 0 pwl(0 0 1 0)

.control
set cellname = scrl_inv_1
set nodes = ( y yl yll )
set floating = ( yl yll )
let nvectors = 2
let levels = 0*vector(2)
let levels[0] = 1
let levels[1] = 0
let noise_floor = 1
let xcheck = 1
let chgtol_bench = 1e-16
.endc

.include "benches/recovery_sweep.inc"

.control

* ENERGIZED STATIC CYCLE
* Driver and loads on static rails, the input through one full cycle with the FO1 edge of the
* static bench (65 ps from 20 to 80 % at tt). trtol stays at its default here: 1 stopped this
* run with "timestep too small" at the input edge.
let input_ramp = 110e-12
let static_hold = 2e-9
reset
option reltol=1e-7 itl1=2000 itl2=2000
let wave_s = 0*vector(4)
let wave_s[2] = 1
let wave_s[1] = vsupply
let wave_s[3] = vsupply
alter @vpcp[pwl] = wave_s
let wave_s[1] = 0
let wave_s[3] = 0
alter @vpcn[pwl] = wave_s
alter vrp dc=$&vsupply
alter vrn dc=0
alter vrp2 dc=$&vsupply
alter vrn2 dc=0
let wave_in = 0*vector(10)
let t_rise = static_hold
let t_fall = 2*static_hold + input_ramp
let t_stop_s = 3*static_hold + 2*input_ramp
let wave_in[0] = 0
let wave_in[1] = 0
let wave_in[2] = t_rise
let wave_in[3] = 0
let wave_in[4] = t_rise + input_ramp
let wave_in[5] = vsupply
let wave_in[6] = t_fall
let wave_in[7] = vsupply
let wave_in[8] = t_fall + input_ramp
let wave_in[9] = 0
alter @vin1[pwl] = wave_in
let tmax_s = input_ramp/50
tran $&tmax_s $&t_stop_s 0 $&tmax_s
let power_s = -1*(v(pcp)*i(vpcp) + v(pcn)*i(vpcn))
let t_from = t_rise - static_hold/2
meas tran e_static integ power_s from=$&t_from to=$&t_stop_s
echo "@static cell=$cellname e_cycle=$&e_static input_ramp=$&input_ramp hold=$&static_hold"
destroy all
quit
.endc
.end
