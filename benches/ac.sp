* jerra open-loop gain, unity-gain frequency and phase margin
* ---------------------------------------------------------------------------
* ac.sp   loop gain of the unity follower
* ---------------------------------------------------------------------------
.include ip/jerra.spice
.param vicm  = {vdd/2}
.param cload = 10p

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    0
rpd   pdin pd   100
cload out  0    {cload}
rload out  mid  10k

* follower, broken for ac only
* The loop is opened by a series source between out and inn, so the
* operating point is the closed follower's own.
vcm   cm   0    {vicm}
rinp  cm   inp  1k
vinj  inn  out  dc 0 ac 1

xdut  vdd 0 inp inn out pd jerra

.control
* The pair and output currents come from the block benches and idd, because
* an extracted block carries no schematic device names.
save v(out) v(inn) v(inp) v(xdut.fp1) v(xdut.fp2) v(xdut.fn1) v(xdut.fn2) v(xdut.gp) v(xdut.gn) i(vdd)
op
let vfp    = v(xdut.fp2)
let vfn    = v(xdut.fn2)
let vicm_v = v(inp)
echo "vicm_v = $&vicm_v"
echo "fp_v = $&vfp"
echo "fn_v = $&vfn"

ac dec 40 10 1g
let loop  = -v(out)/v(inn)
let mag   = db(loop)
let phase = 180/pi*cph(loop)
meas ac gdc     find mag at=10
meas ac fu      when mag=0
meas ac phu     find phase at=fu
let gain_db = gdc
let ugf_mhz = fu/1e6
let pm_deg  = 180 + phu
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
