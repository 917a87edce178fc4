* jerra follower settled error
* ---------------------------------------------------------------------------
* follower.sp   unity follower at 0.2 V, mid-supply and VDD-0.2 V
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
vcm   cm   0    0.2
rinp  cm   inp  1k

xdut  vdd 0 inp out out pd jerra

.control
save v(inp) v(out) v(vdd)

* each level released from power-down
tran 10n 8u
let err = v(out) - v(inp)
meas tran elo avg err from=7u to=8u
let vtop = v(vdd)[0]
let vmid = vtop/2
let vhigh = vtop - 0.2

alter vcm dc = $&vmid
tran 10n 8u
let err = v(out) - v(inp)
meas tran emid avg err from=7u to=8u

alter vcm dc = $&tran1.vhigh
tran 10n 8u
let err = v(out) - v(inp)
meas tran ehi avg err from=7u to=8u

let elo_mv  = 1e3*tran1.elo
let emid_mv = 1e3*tran2.emid
let ehi_mv  = 1e3*ehi
let error_mv = max(max(abs(elo_mv), abs(emid_mv)), abs(ehi_mv))
echo "error_low_mv = $&elo_mv"
echo "error_mid_mv = $&emid_mv"
echo "error_high_mv = $&ehi_mv"
echo "error_mv = $&error_mv"
.endc
.end
