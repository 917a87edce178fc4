* jerra_input block bench, loaded by the summing stage
* ---------------------------------------------------------------------------
* input.sp   transconductance and steering against common mode
* ---------------------------------------------------------------------------
.include ip/jerra_bias.spice
.include ip/jerra_channel_bias.spice
.include ip/jerra_summing.spice
.include ip/jerra_output.spice

* supplies and bias
vdd    vdd   0  {vdd}
vpdx   pdx   0  0
vpdxb  pdx_b 0  {vdd}
xbias  vdd 0 pdx pdx_b pcore                       jerra_bias
xcbias vdd 0 pdx pdx_b pcore vbp vbpc vbn vbnc     jerra_channel_bias

* The output nodes are held at their quiescent levels, so the currents of
* vgp and vgn carry the stage's whole differential output current.
vgp    gp    0  {vdd-0.75}
vgn    gn    0  0.75

* differential input around the common mode
vcm    cm    0  0
vid    inp   cm 1m
rinn   cm    inn 1

* pmos pair drain currents
* The ammeters sit in the bench, between the drawn or extracted core and
* the summing stage, so no probe depends on the core's device names.
vmfn1  fn1i  fn1  0
vmfn2  fn2i  fn2  0

xin    vdd 0 inp inn vbp vbn pdx pdx_b fp1 fp2 fn1i fn2i jerra_input
xsum   vdd 0 fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1 jerra_summing

* output stage, for the class-AB replicas that close the summing stage's
* bias stacks
xout   vdd 0 gp gn gp gn out pdx pdx_b pd1 nd1 jerra_output
vhalf  mid   0  {vdd/2}
cload  out   0  10p
rload  out   mid 10k

* steering gate override
* rforce is 1 TOhm, as open as the sign-off shunt, until the pairs-alone
* sweeps drop it to 1 Ohm and vforce sets the steering gate.
vforce force 0  0
rforce force xin.vsteer 1e12

.dc vcm -0.1 {vdd+0.1} 0.02

.control
save i(vgp) i(vgn) i(vmfn1) i(vmfn2) v(vdd)

* ================================================================ steering
run
let iplus  = i(vgp) + i(vgn)
let ipair  = i(vmfn1) + i(vmfn2)
let share  = 1 - ipair/ipair[0]
alter vid dc = -1m
run
let gm_us  = 1e6*abs(dc1.iplus - (i(vgp) + i(vgn)))/2e-3
let ip_ua  = 1e6*dc1.ipair
let vtop   = v(vdd)[0]
let vmid   = vtop/2
let vhi    = vtop - 0.3
meas dc gm_low     find gm_us at=0.3
meas dc gm_mid     find gm_us at=$&vmid
meas dc gm_high    find gm_us at=$&vhi
meas dc vhandover  when dc1.share=0.5
meas dc vsteer_lo  when dc1.share=0.01
meas dc vsteer_hi  when dc1.share=0.99
meas dc share_mid  find dc1.share at=$&vmid
meas dc ip_low     find ip_ua at=0.3
meas dc ip_mid     find ip_ua at=$&vmid
meas dc ip_high    find ip_ua at=$&vhi
let gm_most    = max(max(gm_low, gm_mid), gm_high)
let gm_least   = min(min(gm_low, gm_mid), gm_high)
let gm_spread3 = gm_most/gm_least
let gm_spread  = vecmax(gm_us)/vecmin(gm_us)
let ip_tail    = ip_ua[0]

* ================================================================ pairs alone
* Each pair's own working range, as the common modes where it keeps 95% of
* its mid-supply gm with the whole tail. With the steering gate at vss the
* nmos pair holds the tail, with it at vdd the pmos pair does.
alter rforce = 1
alter vforce dc = 0
alter vid dc = 1m
run
let iplus = i(vgp) + i(vgn)
alter vid dc = -1m
run
let gm_nmos_us = 1e6*abs(dc3.iplus - (i(vgp) + i(vgn)))/2e-3
meas dc gm_nmos_mid find gm_nmos_us at=dc2.vmid
let level_nmos = 0.95*gm_nmos_mid
meas dc nmos_edge when gm_nmos_us=$&level_nmos rise=1

alter vforce dc = $&dc2.vtop
alter vid dc = 1m
run
let iplus = i(vgp) + i(vgn)
alter vid dc = -1m
run
let gm_pmos_us = 1e6*abs(dc5.iplus - (i(vgp) + i(vgn)))/2e-3
meas dc gm_pmos_mid find gm_pmos_us at=dc2.vmid
let level_pmos = 0.95*gm_pmos_mid
meas dc pmos_edge when gm_pmos_us=$&level_pmos fall=last

* ================================================================ figures
let steered_mid_pct = 100*dc2.share_mid
let nmos_room_v = dc2.vsteer_lo - dc4.nmos_edge
let pmos_room_v = pmos_edge - dc2.vsteer_hi
echo "gm_low_us = $&dc2.gm_low"
echo "gm_mid_us = $&dc2.gm_mid"
echo "gm_high_us = $&dc2.gm_high"
echo "gm_spread3 = $&dc2.gm_spread3"
echo "gm_spread = $&dc2.gm_spread"
echo "handover_v = $&dc2.vhandover"
echo "steer_start_v = $&dc2.vsteer_lo"
echo "steer_end_v = $&dc2.vsteer_hi"
echo "steered_mid_pct = $&steered_mid_pct"
echo "pair_p_tail_ua = $&dc2.ip_tail"
echo "pair_p_low_ua = $&dc2.ip_low"
echo "pair_p_mid_ua = $&dc2.ip_mid"
echo "pair_p_high_ua = $&dc2.ip_high"
echo "nmos_edge_v = $&dc4.nmos_edge"
echo "pmos_edge_v = $&pmos_edge"
echo "nmos_room_v = $&nmos_room_v"
echo "pmos_room_v = $&pmos_room_v"
.endc
.end
