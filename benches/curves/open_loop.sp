* jerra open-loop gain and phase curve
* ---------------------------------------------------------------------------
* open_loop.sp   loop gain of the follower, 10 Hz to 1 GHz
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    0
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* follower, broken for ac only
* The loop is opened as in the ac bench, by a series source between out
* and inn, so the operating point is the closed follower's own.
vcm   cm   0    {vdd/2}
rinp  cm   inp  1k
vinj  inn  out  dc 0 ac 1

xdut  vdd 0 inp inn out pd jerra

.control
set wr_singlescale
set wr_vecnames
save v(out) v(inn)

* ================================================================ sweep
ac dec 40 10 1g
let loop      = -v(out)/v(inn)
let gain_db   = db(loop)
let phase_deg = 180/pi*cph(loop)
wrdata open_loop.txt gain_db phase_deg

* ================================================================ figures
meas ac gdc find gain_db at=10
meas ac fu  when gain_db=0
meas ac phu find phase_deg at=fu
let dc_gain_db = gdc
let ugf_mhz    = fu/1e6
let pm_deg     = 180 + phu
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
