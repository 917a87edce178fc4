* jerra phase margin over the input common-mode range
* ---------------------------------------------------------------------------
* pmsweep.sp   loop gain of the follower from 0.1 V to VDD-0.1 V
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

* sweep half
* The points are shared out in two interleaved halves, part 0 taking every
* even step and part 1 every odd one, so that both halves run side by side.
.param part = 0
vpart part 0 {part}

.control
save v(out) v(inn) v(inp) v(vdd) v(part)

* ================================================================ steps
op
let vtop  = v(vdd)
let half  = v(part)
let steps = floor((vtop - 0.2)/0.1 + 0.5) + 1
set steps = "$&steps"
set half = "$&half"
set index = 0
set points = 0
set failed = 0
set pm_min = 1000
set pm_vicm = 0
set ugf_max = 0
set ugf_vicm = 0
set ugf_min = 1000
set ugf_low_vicm = 0

* ================================================================ sweep
* A point fails when its operating point has lost the follower (out more
* than 10 mV from inp) or when either measure fails. The sentinels below
* catch a failed measure, which would otherwise keep its last value, and a
* failed point reads as 0 deg and 0 MHz, so that both rows fail with it.
repeat $steps
  let offset = $index - $half
  let mine = abs(offset - 2*floor(offset/2)) lt 0.5
  if mine
    let vicm_set = 0.1 + 0.1*$index
    set vicm_now = "$&vicm_set"
    alter vcm dc = $vicm_now

    op
    let follow_err = abs(v(out) - v(inp))
    let op_lost = follow_err gt 10m
    set op_lost = "$&op_lost"

    * from 100 kHz, as only the crossover is read
    ac dec 40 100k 1g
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
      echo "pmsweep: point at vicm $vicm_now V failed"
      if $failed eq 0
        set pm_vicm = $vicm_now
        set ugf_low_vicm = $vicm_now
      end
      let failed_now = $failed + 1
      set failed = "$&failed_now"
      set pm_min = 0
      set ugf_min = 0
    else
      if pm lt $pm_min
        set pm_min = "$&pm"
        set pm_vicm = $vicm_now
      end
      if ugf gt $ugf_max
        set ugf_max = "$&ugf"
        set ugf_vicm = $vicm_now
      end
      if ugf lt $ugf_min
        set ugf_min = "$&ugf"
        set ugf_low_vicm = $vicm_now
      end
    end
    let counted = $points + 1
    set points = "$&counted"
  end

  let next = $index + 1
  set index = "$&next"
end

* ================================================================ figures
let pm_min_deg      = $pm_min
let pm_min_vicm_v   = $pm_vicm
let ugf_max_mhz     = $ugf_max
let ugf_max_vicm_v  = $ugf_vicm
let ugf_min_mhz     = $ugf_min
let ugf_min_vicm_v  = $ugf_low_vicm
let failed_points   = $failed
let sweep_points    = $points
echo "sweep_points = $&sweep_points"
echo "failed_points = $&failed_points"
echo "pm_min_deg = $&pm_min_deg"
echo "pm_min_vicm_v = $&pm_min_vicm_v"
echo "ugf_max_mhz = $&ugf_max_mhz"
echo "ugf_max_vicm_v = $&ugf_max_vicm_v"
echo "ugf_min_mhz = $&ugf_min_mhz"
echo "ugf_min_vicm_v = $&ugf_min_vicm_v"
.endc
.end
