* jerra supply current
* ---------------------------------------------------------------------------
* idd.sp   idle supply current after release from power-down
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* follower
vcm   cm   0    {vdd/2}
rinp  cm   inp  1k

xdut  vdd 0 inp out out pd jerra

.control
* MPO's current is found by its nets in the flat macro
save i(vdd) v(vdd) v(out)

* mid-supply, the specified case
tran 10n 8u
meas tran isup avg i(vdd) from=7u to=8u
let i_mpo = {current xdut jerra out gp vdd}
meas tran iqp  avg i_mpo from=7u to=8u
let idd_ma = -1e3*isup
let iq_mid_ua = 1e6*iqp
echo "idd_ma = $&idd_ma"
echo "iq_out_mid_ua = $&iq_mid_ua"

* pmos pair alone, then nmos pair alone
alter vcm dc = 0.3
tran 10n 8u
meas tran isup_lo avg i(vdd) from=7u to=8u
let i_mpo = {current xdut jerra out gp vdd}
meas tran iqp_lo  avg i_mpo from=7u to=8u
let idd_lo_ma = -1e3*isup_lo
let iq_lo_ua = 1e6*iqp_lo
echo "idd_vicm_low_ma = $&idd_lo_ma"
echo "iq_out_vicm_low_ua = $&iq_lo_ua"

let vtop = v(vdd)[0] - 0.3
alter vcm dc = $&vtop
tran 10n 8u
meas tran isup_hi avg i(vdd) from=7u to=8u
let i_mpo = {current xdut jerra out gp vdd}
meas tran iqp_hi  avg i_mpo from=7u to=8u
let idd_hi_ma = -1e3*isup_hi
let iq_hi_ua = 1e6*iqp_hi
echo "idd_vicm_high_ma = $&idd_hi_ma"
echo "iq_out_vicm_high_ua = $&iq_hi_ua"
.endc
.end
