* jerra unity-gain frequency and phase margin curve against common mode
* ---------------------------------------------------------------------------
* ugf_pm.sp   follower loop gain from 0.1 V to VDD-0.1 V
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
* As in the ac bench, a series source between out and inn opens the loop,
* so each operating point is the closed follower's own.
vcm   cm   0    0.1
rinp  cm   inp  1k
vinj  inn  out  dc 0 ac 1

xdut  vdd 0 inp inn out pd jerra

.control
set wr_singlescale
set wr_vecnames
save v(out) v(inn) v(inp) v(vdd)

* ================================================================ steps
* Steps of 50 mV, half those of the phase margin sweep, so the handover
* near VDD-1.3 V is drawn with more than two points.
op
let vtop  = v(vdd)
let steps = floor((vtop - 0.2)/0.05 + 0.5) + 1
set steps = "$&steps"
set index = 0
set failed = 0
set vicm_list = ( )
set ugf_list = ( )
set pm_list = ( )
set valid_list = ( )

* ================================================================ sweep
* A point is invalid when its operating point has lost the follower (out
* more than 10 mV from inp) or when either measure fails. The sentinels
* catch a failed measure, which would otherwise keep its last value.
repeat $steps
  let vicm_set = 0.1 + 0.05*$index
  set vicm_now = "$&vicm_set"
  alter vcm dc = $vicm_now

  op
  let follow_err = abs(v(out) - v(inp))
  let op_lost = follow_err gt 10m
  set op_lost = "$&op_lost"

  ac dec 40 10 1g
  let loop  = -v(out)/v(inn)
  let mag   = db(loop)
  let phase = 180/pi*cph(loop)
  let fu  = -1
  let phu = 1000
  meas ac fu  when mag=0
  meas ac phu find phase at=fu
  let meas_lost = (fu lt 10) or (fu gt 1g) or (phu gt 360) or (phu lt -360)
  let pm  = 180 + phu
  let ugf = fu/1e6

  if $op_lost or meas_lost
    echo "ugf_pm: point at vicm $vicm_now V failed"
    let failed_now = $failed + 1
    set failed = "$&failed_now"
    set ugf_list = ( $ugf_list 0 )
    set pm_list = ( $pm_list 0 )
    set valid_list = ( $valid_list 0 )
  else
    set ugf_list = ( $ugf_list "$&ugf" )
    set pm_list = ( $pm_list "$&pm" )
    set valid_list = ( $valid_list 1 )
  end
  set vicm_list = ( $vicm_list $vicm_now )

  let next = $index + 1
  set index = "$&next"
end

* ================================================================ table
* The first vector composed into the new plot becomes its scale.
setplot new
compose vicm_v  values $vicm_list
compose ugf_mhz values $ugf_list
compose pm_deg  values $pm_list
compose valid   values $valid_list
wrdata ugf_pm.txt ugf_mhz pm_deg valid

* ================================================================ figures
let sweep_points  = $steps
let failed_points = $failed
let ugf_min_mhz   = vecmin(ugf_mhz)
let ugf_max_mhz   = vecmax(ugf_mhz)
let pm_min_deg    = vecmin(pm_deg)
echo "sweep_points = $&sweep_points"
echo "failed_points = $&failed_points"
echo "ugf_min_mhz = $&ugf_min_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
