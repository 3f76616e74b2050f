* scrl_inv_1 recovery bench at tt 27 C, last-cycle energy by source and by cell (design review R25)
.include "build/models/tt.spice"
.include "build/models/options.spice"
.include "build/extracted/scrl_inv_1.spice"
.temp 27
.param vdd=3.3
.include "benches/recovery_circuit.inc"

* DRIVER, RELAXED LOAD, RELAXED LOAD-OF-LOAD
* The rails of the relaxed cells stay at 1.65 V, so over a closed cycle they pass no more than
* leakage charge and deliver next to no energy. The zero-volt sources in the inputs of the load
* and the load-of-load measure what each draws from the stage before it.
xd in1 y pcp pcn vnw vsub scrl_inv_1
vsl y yin 0
xl yin yl rp rn vnw vsub scrl_inv_1
vsll yl ylin 0
xll ylin yll rp2 rn2 vnw vsub scrl_inv_1
.ic v(yl)={ic1} v(yll)={ic2}

.control
set num_threads=1

* BENCH SETTINGS
* The settings of recovery_sweep.inc for ramps above 1 ns, with more cycles than its three
let vsupply = 3.3
let vnull = vsupply/2
let reltol_bench = 1e-7
let trtol_bench = 1
let chgtol_bench = 1e-16
let nseg = 100
let blend = 0.1
let hold = 5e-9
let cycles = 6
let ramps = 0*vector(4)
let ramps[0] = 100e-9
let ramps[1] = 300e-9
let ramps[2] = 1e-6
let ramps[3] = 3e-6
let nramps = length(ramps)
echo "@settings cell=scrl_inv_1 cycles=$&cycles nseg=$&nseg blend=$&blend hold=$&hold reltol=$&reltol_bench trtol=$&trtol_bench chgtol=$&chgtol_bench"
let r = 0
while r < nramps
  let tr = ramps[r]
  echo "@plan ramp=$&tr"
  let r = r + 1
end

* RAMP SHAPE
let shape = 0*vector(nseg+1)
let j = 0
while j <= nseg
  let s = j/nseg
  if s < blend
    let shape[j] = s*s/(2*blend*(1-blend))
  else
    if s > 1-blend
      let shape[j] = 1-(1-s)*(1-s)/(2*blend*(1-blend))
    else
      let shape[j] = (s-blend/2)/(1-blend)
    end
  end
  let j = j + 1
end

* JOBS
let r = 0
while r < nramps
  foreach input 1 0
    let tr = ramps[r]
    let ncyc = cycles
    let a1 = $input
    let level = 1 - a1
    let period = 2*tr + 2*hold
    let lead = 2*hold + tr
    let t_last = lead + (ncyc-1)*period
    let t_end = lead + ncyc*period
    let t_prev = t_last - period
    let tstop = t_end + hold/10 + t_end*1e-4
    let tmax = hold/20
    if tr/nseg > tmax
      let tmax = tr/nseg
    end

    * Energized lead-in and merge, then ncyc cycles of split, hold, merge, hold
    let nv = (2*ncyc+1)*(nseg+1) + 2
    let wave_p = 0*vector(2*nv)
    let wave_n = 0*vector(2*nv)
    let wave_p[0] = 0
    let wave_p[1] = vsupply
    let wave_n[0] = 0
    let wave_n[1] = 0
    let k = 1
    let c = -1
    while c < ncyc
      if c >= 0
        let t0 = lead + c*period
        let j = 0
        while j <= nseg
          let wave_p[2*k] = t0 + tr*j/nseg
          let wave_p[2*k+1] = vnull + vnull*shape[j]
          let wave_n[2*k] = wave_p[2*k]
          let wave_n[2*k+1] = vnull - vnull*shape[j]
          let k = k + 1
          let j = j + 1
        end
        let t1 = t0 + tr + hold
      else
        let t1 = hold
      end
      let j = 0
      while j <= nseg
        let wave_p[2*k] = t1 + tr*j/nseg
        let wave_p[2*k+1] = vnull + vnull*(1 - shape[j])
        let wave_n[2*k] = wave_p[2*k]
        let wave_n[2*k+1] = vnull - vnull*(1 - shape[j])
        let k = k + 1
        let j = j + 1
      end
      let c = c + 1
    end
    let wave_p[2*k] = tstop
    let wave_p[2*k+1] = vnull
    let wave_n[2*k] = tstop
    let wave_n[2*k+1] = vnull

    reset
    option reltol=$&reltol_bench trtol=$&trtol_bench chgtol=$&chgtol_bench itl1=2000 itl2=2000
    let wave_in = 0*vector(4)
    let wave_in[2] = 1
    let wave_in[1] = a1*vsupply
    let wave_in[3] = a1*vsupply
    alter @vin1[pwl] = wave_in
    alter @vpcp[pwl] = wave_p
    alter @vpcn[pwl] = wave_n
    tran $&tmax $&tstop 0 $&tmax

    * ENERGY BY SOURCE
    * vin2, vin3 and vsub sit at 0 V. The total is the sweep's own expression.
    let p_clocks = -1*(v(pcp)*i(vpcp) + v(pcn)*i(vpcn))
    let p_load = -1*(v(rp)*i(vrp) + v(rn)*i(vrn))
    let p_loadload = -1*(v(rp2)*i(vrp2) + v(rn2)*i(vrn2))
    let p_input = -1*v(in1s)*i(vin1)
    let p_well = -1*v(vnw)*i(vnw)
    let p_into_load = v(y)*i(vsl)
    let p_into_loadload = v(yl)*i(vsll)
    let power = -1*(v(pcp)*i(vpcp) + v(pcn)*i(vpcn) + v(rp)*i(vrp) + v(rn)*i(vrn) + v(rp2)*i(vrp2) + v(rn2)*i(vrn2) + v(vnw)*i(vnw) + v(in1s)*i(vin1) + v(in2s)*i(vin2) + v(in3s)*i(vin3))
    meas tran e_clocks integ p_clocks from=$&t_last to=$&t_end
    meas tran e_load integ p_load from=$&t_last to=$&t_end
    meas tran e_loadload integ p_loadload from=$&t_last to=$&t_end
    meas tran e_input integ p_input from=$&t_last to=$&t_end
    meas tran e_well integ p_well from=$&t_last to=$&t_end
    meas tran e_into_load integ p_into_load from=$&t_last to=$&t_end
    meas tran e_into_loadload integ p_into_loadload from=$&t_last to=$&t_end
    meas tran e_into_load_prev integ p_into_load from=$&t_prev to=$&t_last
    meas tran e_total integ power from=$&t_last to=$&t_end
    meas tran e_prev integ power from=$&t_prev to=$&t_last

    * NODE RETURN
    let node_mv = 0
    foreach node y yl yll
      meas tran node_start find v($node) at=$&t_last
      meas tran node_end find v($node) at=$&t_end
      let dv = abs(node_end - node_start)*1e3
      if dv > node_mv
        let node_mv = dv
      end
    end
    meas tran yl_end find v(yl) at=$&t_end
    meas tran yll_end find v(yll) at=$&t_end
    let steps = length(time)
    echo "@split cell=scrl_inv_1 ramp=$&tr input=$&a1 level=$&level cycles=$&ncyc e_clocks=$&e_clocks e_load=$&e_load e_loadload=$&e_loadload e_input=$&e_input e_well=$&e_well e_into_load=$&e_into_load e_into_loadload=$&e_into_loadload e_total=$&e_total e_prev=$&e_prev e_into_load_prev=$&e_into_load_prev node_mv=$&node_mv yl_end=$&yl_end yll_end=$&yll_end steps=$&steps"
    destroy all
  end
  let r = r + 1
end
echo "@done cell=scrl_inv_1"
quit
.endc
.end
