* Static reference: FO1 chains and ring oscillators of scrl_inv_1 energized and of the kit inverter at 1.8 V
* "Adiabatic CMOS: Limits of Reversible Energy Recovery and First Steps for Design Automation", sections 4.1 and 5.1.

* The chains and the kit ring run in one transient and the scrl ring in a second, each ring
* switched off at its supply while the other runs, because a running ring sets a short step
* for every device in the deck.

* SCRL CHAIN
vc_pcp c_pcp 0 3.3
vc_pcn c_pcn 0 0
vc_vnw c_vnw 0 3.3
vc_vsub c_vsub 0 0
vc_pcp6 c_pcp6 0 3.3  $ stage 6 only
vc_pcn6 c_pcn6 0 0
vc_vnw6 c_vnw6 0 3.3
vc_vsub6 c_vsub6 0 0
vc_in c_in 0 pwl(0 0 0.1n 0 0.2n 3.3 1.7n 3.3 1.8n 0)

* input shaping
xc_a c_in c_a c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_b c_a c_0 c_pcp c_pcn c_vnw c_vsub scrl_inv_1

* stages 1 to 12 and load
xc_1 c_0 c_1 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_2 c_1 c_2 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_3 c_2 c_3 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_4 c_3 c_4 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_5 c_4 c_5 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_6 c_5 c_6 c_pcp6 c_pcn6 c_vnw6 c_vsub6 scrl_inv_1
xc_7 c_6 c_7 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_8 c_7 c_8 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_9 c_8 c_9 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_10 c_9 c_10 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_11 c_10 c_11 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_12 c_11 c_12 c_pcp c_pcn c_vnw c_vsub scrl_inv_1
xc_13 c_12 c_13 c_pcp c_pcn c_vnw c_vsub scrl_inv_1

* KIT CHAIN
vkc_vpwr kc_vpwr 0 1.8
vkc_vgnd kc_vgnd 0 0
vkc_vpwr6 kc_vpwr6 0 1.8  $ stage 6 only
vkc_vpb6 kc_vpb6 0 1.8
vkc_vgnd6 kc_vgnd6 0 0
vkc_vnb6 kc_vnb6 0 0
vkc_in kc_in 0 pwl(0 0 0.1n 0 0.2n 1.8 1.7n 1.8 1.8n 0)

* input shaping
xkc_a kc_in kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_a sky130_fd_sc_hd__inv_1
xkc_b kc_a kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_0 sky130_fd_sc_hd__inv_1

* stages 1 to 12 and load
xkc_1 kc_0 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_1 sky130_fd_sc_hd__inv_1
xkc_2 kc_1 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_2 sky130_fd_sc_hd__inv_1
xkc_3 kc_2 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_3 sky130_fd_sc_hd__inv_1
xkc_4 kc_3 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_4 sky130_fd_sc_hd__inv_1
xkc_5 kc_4 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_5 sky130_fd_sc_hd__inv_1
xkc_6 kc_5 kc_vgnd6 kc_vnb6 kc_vpb6 kc_vpwr6 kc_6 sky130_fd_sc_hd__inv_1
xkc_7 kc_6 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_7 sky130_fd_sc_hd__inv_1
xkc_8 kc_7 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_8 sky130_fd_sc_hd__inv_1
xkc_9 kc_8 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_9 sky130_fd_sc_hd__inv_1
xkc_10 kc_9 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_10 sky130_fd_sc_hd__inv_1
xkc_11 kc_10 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_11 sky130_fd_sc_hd__inv_1
xkc_12 kc_11 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_12 sky130_fd_sc_hd__inv_1
xkc_13 kc_12 kc_vgnd kc_vgnd kc_vpwr kc_vpwr kc_13 sky130_fd_sc_hd__inv_1

* SCRL RING
vr_pcp r_pcp 0 3.3
vr_pcn r_pcn 0 0
vr_vnw r_vnw 0 3.3
vr_vsub r_vsub 0 0
xr_1 r_11 r_1 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_2 r_1 r_2 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_3 r_2 r_3 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_4 r_3 r_4 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_5 r_4 r_5 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_6 r_5 r_6 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_7 r_6 r_7 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_8 r_7 r_8 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_9 r_8 r_9 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_10 r_9 r_10 r_pcp r_pcn r_vnw r_vsub scrl_inv_1
xr_11 r_10 r_11 r_pcp r_pcn r_vnw r_vsub scrl_inv_1

* The operating point holds one node low, so the ring starts at once off its metastable point.
.ic v(r_1)=0

* KIT RING
vkr_vpwr kr_vpwr 0 1.8
vkr_vgnd kr_vgnd 0 0
xkr_1 kr_11 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_1 sky130_fd_sc_hd__inv_1
xkr_2 kr_1 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_2 sky130_fd_sc_hd__inv_1
xkr_3 kr_2 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_3 sky130_fd_sc_hd__inv_1
xkr_4 kr_3 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_4 sky130_fd_sc_hd__inv_1
xkr_5 kr_4 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_5 sky130_fd_sc_hd__inv_1
xkr_6 kr_5 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_6 sky130_fd_sc_hd__inv_1
xkr_7 kr_6 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_7 sky130_fd_sc_hd__inv_1
xkr_8 kr_7 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_8 sky130_fd_sc_hd__inv_1
xkr_9 kr_8 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_9 sky130_fd_sc_hd__inv_1
xkr_10 kr_9 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_10 sky130_fd_sc_hd__inv_1
xkr_11 kr_10 kr_vgnd kr_vgnd kr_vpwr kr_vpwr kr_11 sky130_fd_sc_hd__inv_1
.ic v(kr_1)=0

.control
set num_threads=1
alter vr_pcp dc=0
* CHAINS
tran 20p 6n

meas tran c_t3a when v(c_3)=1.65 cross=1
meas tran c_t9a when v(c_9)=1.65 cross=1
meas tran c_t3b when v(c_3)=1.65 cross=2
meas tran c_t9b when v(c_9)=1.65 cross=2
meas tran c_rise trig v(c_6) val=0.66 rise=1 targ v(c_6) val=2.64 rise=1
meas tran c_fall trig v(c_6) val=2.64 fall=1 targ v(c_6) val=0.66 fall=1
let c_power = -(v(c_pcp6)*i(vc_pcp6) + v(c_pcn6)*i(vc_pcn6) + v(c_vnw6)*i(vc_vnw6) + v(c_vsub6)*i(vc_vsub6))
meas tran c_cycle integ c_power from=0.05n to=4.9n

let chain_delay_ps = 1e12*(c_t9a - c_t3a + c_t9b - c_t3b)/12
let chain_slew_ps = 1e12*(c_rise + c_fall)/2
let static_cycle_aj = 1e18*c_cycle
let static_transition_aj = static_cycle_aj/2
echo "chain_delay_ps = $&chain_delay_ps"
echo "chain_slew_ps = $&chain_slew_ps"
echo "static_cycle_aj = $&static_cycle_aj"
echo "static_transition_aj = $&static_transition_aj"

meas tran kc_t3a when v(kc_3)=0.9 cross=1
meas tran kc_t9a when v(kc_9)=0.9 cross=1
meas tran kc_t3b when v(kc_3)=0.9 cross=2
meas tran kc_t9b when v(kc_9)=0.9 cross=2
meas tran kc_rise trig v(kc_6) val=0.36 rise=1 targ v(kc_6) val=1.44 rise=1
meas tran kc_fall trig v(kc_6) val=1.44 fall=1 targ v(kc_6) val=0.36 fall=1
let kc_power = -(v(kc_vpwr6)*i(vkc_vpwr6) + v(kc_vpb6)*i(vkc_vpb6) + v(kc_vgnd6)*i(vkc_vgnd6) + v(kc_vnb6)*i(vkc_vnb6))
meas tran kc_cycle integ kc_power from=0.05n to=4.9n

let kit_chain_delay_ps = 1e12*(kc_t9a - kc_t3a + kc_t9b - kc_t3b)/12
let kit_chain_slew_ps = 1e12*(kc_rise + kc_fall)/2
let kit_static_cycle_aj = 1e18*kc_cycle
let kit_static_transition_aj = kit_static_cycle_aj/2
echo "kit_chain_delay_ps = $&kit_chain_delay_ps"
echo "kit_chain_slew_ps = $&kit_chain_slew_ps"
echo "kit_static_cycle_aj = $&kit_static_cycle_aj"
echo "kit_static_transition_aj = $&kit_static_transition_aj"

meas tran kr_ta when v(kr_1)=0.9 rise=2
meas tran kr_tb when v(kr_1)=0.9 rise=5
let kit_ring_mhz = 3e-6/(kr_tb - kr_ta)
let kit_ring_stage_delay_ps = 1e6/(22*kit_ring_mhz)
echo "kit_ring_mhz = $&kit_ring_mhz"
echo "kit_ring_stage_delay_ps = $&kit_ring_stage_delay_ps"
destroy all
alter vr_pcp dc=3.3
alter vkr_vpwr dc=0
tran 20p 12n
meas tran r_ta when v(r_1)=1.65 rise=2
meas tran r_tb when v(r_1)=1.65 rise=5
let ring_mhz = 3e-6/(r_tb - r_ta)
let ring_stage_delay_ps = 1e6/(22*ring_mhz)
echo "ring_mhz = $&ring_mhz"
echo "ring_stage_delay_ps = $&ring_stage_delay_ps"
alter vkr_vpwr dc=1.8
destroy all
.endc
.end
