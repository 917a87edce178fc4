* jerra_input block bench, loaded by the summing stage
* ---------------------------------------------------------------------------
* input.sp   transconductance and steering against common mode
* ---------------------------------------------------------------------------

* supplies and bias
vdd    vdd   0  {vdd}
vpdx   pdx   0  0
vpdxb  pdx_b 0  {vdd}
xbias  vdd 0 pdx pdx_b vbp vbpc vbn vbnc jerra_bias

* The output nodes are held at their quiescent levels, so the currents of
* vgp and vgn carry the stage's whole differential output current.
vgp    gp    0  {vdd-0.75}
vgn    gn    0  0.75

* differential input around the common mode
vcm    cm    0  0
vid    inp   cm 1m
rinn   cm    inn 1

xin    vdd 0 inp inn vbp vbn pdx pdx_b fp1 fp2 fn1 fn2 jerra_input
xsum   vdd 0 fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn jerra_summing

* steering gate override
* rforce is 1 TOhm, as open as the sign-off shunt, until the pairs-alone
* sweeps drop it to 1 Ohm and vforce sets the steering gate.
vforce force 0  0
rforce force xin.vsteer 1e12

.dc vcm -0.1 {vdd+0.1} 0.02

.control
save i(vgp) i(vgn) v(vdd) @n.xin.xmps.nsg13_hv_pmos[ids] @n.xin.xmpt.nsg13_hv_pmos[ids]
+ @n.xin.xmp1.nsg13_hv_pmos[ids] @n.xin.xmp2.nsg13_hv_pmos[ids]
+ @n.xin.xmn1.nsg13_hv_nmos[ids] @n.xin.xmn2.nsg13_hv_nmos[ids]

* ================================================================ steering
run
let iplus = i(vgp) + i(vgn)
let share = @n.xin.xmps.nsg13_hv_pmos[ids]/@n.xin.xmpt.nsg13_hv_pmos[ids]
alter vid dc = -1m
run
let gm_us = 1e6*abs(dc1.iplus - (i(vgp) + i(vgn)))/2e-3
let vtop = v(vdd)[0]
let vmid = vtop/2
let vhi  = vtop - 0.3
meas dc gm_low  find gm_us at=0.3
meas dc gm_mid  find gm_us at=$&vmid
meas dc gm_high find gm_us at=$&vhi
meas dc vhandover  when dc1.share=0.5
meas dc vsteer_lo  when dc1.share=0.01
meas dc vsteer_hi  when dc1.share=0.99
meas dc share_mid  find dc1.share at=$&vmid
let gm_spread = vecmax(gm_us)/vecmin(gm_us)

* ================================================================ pairs alone
* Each pair's own working range, as the common modes where it keeps 95% of
* its mid-supply gm with the whole tail.
alter rforce = 1
alter vforce dc = 0
alter vid dc = 1m
run
let dn_plus = @n.xin.xmn2.nsg13_hv_nmos[ids] - @n.xin.xmn1.nsg13_hv_nmos[ids]
alter vid dc = -1m
run
let dn_minus = @n.xin.xmn2.nsg13_hv_nmos[ids] - @n.xin.xmn1.nsg13_hv_nmos[ids]
let gm_nmos_us = 1e6*abs(dc3.dn_plus - dn_minus)/4e-3
meas dc gm_nmos_mid find gm_nmos_us at=dc2.vmid
let level_nmos = 0.95*gm_nmos_mid
meas dc nmos_edge when gm_nmos_us=$&level_nmos rise=1

alter vforce dc = $&dc2.vtop
alter vid dc = 1m
run
let dp_plus = @n.xin.xmp2.nsg13_hv_pmos[ids] - @n.xin.xmp1.nsg13_hv_pmos[ids]
alter vid dc = -1m
run
let dp_minus = @n.xin.xmp2.nsg13_hv_pmos[ids] - @n.xin.xmp1.nsg13_hv_pmos[ids]
let gm_pmos_us = 1e6*abs(dc5.dp_plus - dp_minus)/4e-3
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
echo "gm_spread = $&dc2.gm_spread"
echo "handover_v = $&dc2.vhandover"
echo "steer_start_v = $&dc2.vsteer_lo"
echo "steer_end_v = $&dc2.vsteer_hi"
echo "steered_mid_pct = $&steered_mid_pct"
echo "nmos_edge_v = $&dc4.nmos_edge"
echo "pmos_edge_v = $&pmos_edge"
echo "nmos_room_v = $&nmos_room_v"
echo "pmos_room_v = $&pmos_room_v"
.endc
.end
