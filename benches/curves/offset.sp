* jerra systematic offset curve against input common mode
* ---------------------------------------------------------------------------
* offset.sp   servo-held offset from -0.1 V to VDD+0.1 V in 10 mV steps
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    0
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* bench servo
* As in the offset bench, the servo sets the differential input that holds
* out at mid-supply, so that input is the offset at each common mode.
vcm   cm   0    0
rinn  cm   inn  1k
eserv dp   cm   mid out 10
rinp  dp   inp  1k

xdut  vdd 0 inp inn out pd jerra

.dc vcm -0.1 {vdd+0.1} 0.01

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out)

* ================================================================ sweep
run
let vicm_v    = v(inn)
let offset_mv = 1e3*(v(inp) - v(inn))
wrdata offset.txt vicm_v offset_mv

* ================================================================ figures
let offset_min_mv = vecmin(offset_mv)
let offset_max_mv = vecmax(offset_mv)
let shift_mv      = offset_max_mv - offset_min_mv
let points        = length(offset_mv)
echo "points = $&points"
echo "offset_min_mv = $&offset_min_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "shift_mv = $&shift_mv"
.endc
.end
