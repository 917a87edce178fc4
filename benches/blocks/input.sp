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

.dc vcm -0.1 {vdd+0.1} 0.02

.control
save i(vgp) i(vgn) v(vdd) @n.xin.xmps.nsg13_hv_pmos[ids] @n.xin.xmpt.nsg13_hv_pmos[ids]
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
meas dc vhandover when dc1.share=0.5
let gm_spread = vecmax(gm_us)/vecmin(gm_us)
echo "gm_low_us = $&gm_low"
echo "gm_mid_us = $&gm_mid"
echo "gm_high_us = $&gm_high"
echo "gm_spread = $&gm_spread"
echo "handover_v = $&vhandover"
.endc
.end
