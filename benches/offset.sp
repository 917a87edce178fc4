* jerra systematic offset against input common mode
* ---------------------------------------------------------------------------
* offset.sp   servo-held offset sweep from -0.1 V to VDD+0.1 V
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
* The servo sets the differential input that holds out at mid-supply, so
* the differential input is the offset at each common mode.
vcm   cm   0    0
rinn  cm   inn  1k
eserv dp   cm   mid out 10
rinp  dp   inp  1k

xdut  vdd 0 inp inn out pd jerra

.dc vcm -0.1 {vdd+0.1} 0.01

.control
* The tail node goes by its flat name, because model/bench.py runs this
* deck on the extracted macro without signoff's renaming.
save v(inp) v(inn) v(out) v(cm) v(vdd) v(xdut.xin_tailp) v(xdut.fn1) v(xdut.fn2)
+ v(xdut.vbn) v(xdut.vbp) i(vdd)
run
let vos_mv = 1e3*(v(inp) - v(inn))
let vsd_p  = v(xdut.xin_tailp) - v(xdut.fn1)
meas dc vos_lo  find vos_mv at=-0.1
meas dc vsd_lo  find vsd_p at=-0.1
meas dc fn_lo   find v(xdut.fn1) at=-0.1
let vmin_mv = vecmin(vos_mv)
let vmax_mv = vecmax(vos_mv)
let shift_mv = vmax_mv - vmin_mv
let vos_mid = vos_mv[floor(length(vos_mv)/2)]
echo "vos_min_mv = $&vmin_mv"
echo "vos_max_mv = $&vmax_mv"
echo "pair_p_vsd_v = $&vsd_lo"
echo "fn_at_low_v = $&fn_lo"
echo "shift_mv = $&shift_mv"

* bias running at every point
* A DC sweep can land on the dead state of the beta multiplier, where every
* current is off and the supply current reads low. A point counts as
* running while vbn and the gate drive of vbp both exceed 0.5 V, about half
* their running levels at every corner. A point that is not running reads
* as 99 mA, so the supply current row fails with it.
let bias_vbn = v(xdut.vbn)
let bias_vsgp = v(vdd) - v(xdut.vbp)
let dead = (bias_vbn lt 0.5) or (bias_vsgp lt 0.5)
let dead_points = mean(dead)*length(dead)
let bias_vbn_min_v = vecmin(bias_vbn)
let bias_vsgp_min_v = vecmin(bias_vsgp)
echo "bias_dead_points = $&dead_points"
echo "bias_vbn_min_v = $&bias_vbn_min_v"
echo "bias_vsgp_min_v = $&bias_vsgp_min_v"

* supply current over the sweep, output held at mid-supply
* The common mode of the peak is read from a mask of the points at the peak,
* shifted by 1 V so that a peak at -0.1 V still reads as a positive maximum.
let idd_ma  = -1e3*i(vdd) + 99*dead
let idd_max = vecmax(idd_ma)
let at_peak = idd_ma ge idd_max
let idd_max_vicm = vecmax((v(cm) + 1)*at_peak) - 1
let idd_min = vecmin(idd_ma)
echo "idd_vicm_max_ma = $&idd_max"
echo "idd_vicm_max_at_v = $&idd_max_vicm"
echo "idd_vicm_min_ma = $&idd_min"
.endc
.end
