* jerra model parameters of the input stage
* ---------------------------------------------------------------------------
* input.sp   tail split, pair transconductances and pair offsets
* ---------------------------------------------------------------------------

* supplies, awake
vdd    vdd      0    {vdd}
vpd    pdin     0    0
rpd    pdin     pd   100

* differential input around the common mode
vcm    cm       0    0
vid    inp      cm   1m
rinn   cm       inn  1

xdut   vdd 0 inp inn out pd jerra

* summing-stage outputs held at the follower's levels
* model/bench.py sets gp_level and gn_level from the stages run at
* mid-supply, because the output conductance of the summing stage turns any
* other level into an offset. The sources reach the macro's gate nets by
* their flat names, and the output stage hangs on them with its load.
vgp    xdut.gp  0    {gp_level}
vgn    xdut.gn  0    {gn_level}
vhalf  mid      0    {vdd/2}
cload  out      0    10p
rload  out      mid  10k

* steering gate override, open until the pairs-alone sweeps
vforce force    0    0
rforce force    xdut.xin_vsteer 1e12

.dc vcm -0.1 {vdd+0.1} 0.01

.control
save i(vgp) i(vgn) v(vdd)

* ================================================================ tail split
run
* pmos pair drain currents, found by their nets
let ipair = {current xdut jerra fn1 inn xin_tailp} + {current xdut jerra fn2 inp xin_tailp}
let share = 1 - ipair/ipair[0]
let iplus = i(vgp) + i(vgn)
let vtop  = v(vdd)[0]
let vmid  = vtop/2
meas dc handover_v    when share=0.5
meas dc split_low_v   when share=0.1
meas dc split_high_v  when share=0.9
meas dc share_mid     find share at=$&vmid
let tail_ua = 1e6*ipair[0]
alter vid dc = -1m
run
let gm_both = abs(dc1.iplus - (i(vgp) + i(vgn)))/2e-3
meas dc gm_handover find gm_both at=dc1.handover_v

* ================================================================ pairs alone
* With the steering gate at vss the nmos pair holds the whole tail, with it
* at vdd the pmos pair does. Each pair's offset is the input that nulls the
* stage's differential output current at mid-supply.
alter rforce = 1
alter vforce dc = 0
alter vid dc = 1m
run
let inmos_plus = i(vgp) + i(vgn)
alter vid dc = -1m
run
let inmos_minus = i(vgp) + i(vgn)
let gm_n  = abs(dc3.inmos_plus - inmos_minus)/2e-3
let vos_n = -1e3*(dc3.inmos_plus + inmos_minus)/2/(dc3.inmos_plus - inmos_minus)*2e-3
meas dc gm_n_mid  find gm_n at=dc1.vmid
meas dc vos_n_mid find vos_n at=dc1.vmid

alter vforce dc = $&dc1.vtop
alter vid dc = 1m
run
let ipmos_plus = i(vgp) + i(vgn)
alter vid dc = -1m
run
let ipmos_minus = i(vgp) + i(vgn)
let gm_p  = abs(dc5.ipmos_plus - ipmos_minus)/2e-3
let vos_p = -1e3*(dc5.ipmos_plus + ipmos_minus)/2/(dc5.ipmos_plus - ipmos_minus)*2e-3
meas dc gm_p_mid  find gm_p at=dc1.vmid
meas dc vos_p_mid find vos_p at=dc1.vmid

* ================================================================ figures
let gm_p_us = 1e6*gm_p_mid
let gm_n_us = 1e6*dc4.gm_n_mid
let gm_handover_us = 1e6*dc2.gm_handover
echo "handover_v = $&dc1.handover_v"
echo "split_low_v = $&dc1.split_low_v"
echo "split_high_v = $&dc1.split_high_v"
echo "share_mid = $&dc1.share_mid"
echo "tail_ua = $&dc1.tail_ua"
echo "gm_p_us = $&gm_p_us"
echo "gm_n_us = $&gm_n_us"
echo "gm_handover_us = $&gm_handover_us"
echo "vos_p_mv = $&vos_p_mid"
echo "vos_n_mv = $&dc4.vos_n_mid"
.endc
.end
