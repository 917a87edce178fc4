* jerra supply current curves against supply and temperature
* ---------------------------------------------------------------------------
* idd.sp   follower at mid-supply, 2.7 V to 3.6 V and -40 C to 85 C
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
* Mid-supply follows vdd, so out sits at mid-supply over the supply sweep
* as in the idd bench.
vdd   vdd  0    {vdd}
emid  mid  0    vdd 0 0.5
vpd   pdin 0    0
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* follower at mid-supply
rinp  mid  inp  1k

xdut  vdd 0 inp out out pd jerra

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(out) v(mid) v(xdut.vbn)

* ================================================================ supply
* A DC point may find the bias dead, where the supply current is low for
* the wrong reason. vbn sits near 0.9 V while the bias runs and near 0 V
* when it is dead, so a point under 0.4 V counts as dead, and no supply
* current is printed while any point is dead.
dc vdd 2.7 3.6 50m
let idd_ma       = -1e3*i(vdd)
let vbn_v        = v(xdut.vbn)
let out_error_mv = 1e3*(v(out) - v(mid))
wrdata idd_vdd.txt idd_ma vbn_v out_error_mv
let dead    = length(vbn_v)*mean(vbn_v lt 0.4)
let vbn_min = vecmin(vbn_v)
let idd_2v7 = idd_ma[0]
let idd_3v0 = idd_ma[6]
let idd_3v6 = idd_ma[length(idd_ma) - 1]
set dead_vdd = "$&dead"
set vbn_vdd  = "$&vbn_min"
set idd_2v7  = "$&idd_2v7"
set idd_3v0  = "$&idd_3v0"
set idd_3v6  = "$&idd_3v6"

* ================================================================ temperature
* at vdd, 3 V at tt
dc temp -40 85 5
let idd_ma       = -1e3*i(vdd)
let vbn_v        = v(xdut.vbn)
let out_error_mv = 1e3*(v(out) - v(mid))
wrdata idd_temp.txt idd_ma vbn_v out_error_mv

* ================================================================ figures
* idd_cold_ma is at -40 C and idd_hot_ma at 85 C
let dead_points = $dead_vdd + length(vbn_v)*mean(vbn_v lt 0.4)
let vbn_min_v   = min($vbn_vdd, vecmin(vbn_v))
let idd_cold_ma = idd_ma[0]
let idd_hot_ma  = idd_ma[length(idd_ma) - 1]
echo "dead_points = $&dead_points"
echo "vbn_min_v = $&vbn_min_v"
if dead_points eq 0
  echo "idd_2v7_ma = $idd_2v7"
  echo "idd_3v0_ma = $idd_3v0"
  echo "idd_3v6_ma = $idd_3v6"
  echo "idd_cold_ma = $&idd_cold_ma"
  echo "idd_hot_ma = $&idd_hot_ma"
else
  echo "curve_idd: bias dead at some points, so no supply current is printed"
end
.endc
.end
