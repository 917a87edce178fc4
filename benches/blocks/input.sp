* jerra_input block bench, loaded by the summing stage
* ---------------------------------------------------------------------------
* input.sp   transconductance and steering against common mode
* ---------------------------------------------------------------------------
.include ip/jerra_bias.spice
.include ip/jerra_summing.spice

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

* pmos pair drain currents
* The ammeters sit in the bench, between the drawn or extracted core and
* the summing stage, so no probe depends on the core's device names.
vmfn1  fn1i  fn1  0
vmfn2  fn2i  fn2  0

xin    vdd 0 inp inn vbp vbn pdx pdx_b fp1 fp2 fn1i fn2i jerra_input
xsum   vdd 0 fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn jerra_summing

.dc vcm -0.1 {vdd+0.1} 0.02

.control
save i(vgp) i(vgn) i(vmfn1) i(vmfn2) v(vdd)
run
let iplus  = i(vgp) + i(vgn)
let ipair  = i(vmfn1) + i(vmfn2)
let share  = ipair / ipair[0]
alter vid dc = -1m
run
let gm_us  = 1e6*abs(dc1.iplus - (i(vgp) + i(vgn)))/2e-3
let ip_ua  = 1e6*dc1.ipair
let vtop   = v(vdd)[0]
let vmid   = vtop/2
let vhi    = vtop - 0.3

* gm at the three specified common modes
meas dc gm_low  find gm_us at=0.3
meas dc gm_mid  find gm_us at=$&vmid
meas dc gm_high find gm_us at=$&vhi
let gm_most  = max(max(gm_low, gm_mid), gm_high)
let gm_least = min(min(gm_low, gm_mid), gm_high)
let gm_spread3 = gm_most/gm_least
echo "gm_low_us = $&gm_low"
echo "gm_mid_us = $&gm_mid"
echo "gm_high_us = $&gm_high"
echo "gm_spread3 = $&gm_spread3"

* over the whole input range
let gm_spread = vecmax(gm_us)/vecmin(gm_us)
echo "gm_spread = $&gm_spread"

* handover, where the pmos pair keeps half the tail
meas dc vhandover when dc1.share=0.5 fall=1
meas dc ip_low  find ip_ua at=0.3
meas dc ip_mid  find ip_ua at=$&vmid
meas dc ip_high find ip_ua at=$&vhi
let ip_tail = ip_ua[0]
echo "handover_v = $&vhandover"
echo "pair_p_tail_ua = $&ip_tail"
echo "pair_p_low_ua = $&ip_low"
echo "pair_p_mid_ua = $&ip_mid"
echo "pair_p_high_ua = $&ip_high"
.endc
.end
