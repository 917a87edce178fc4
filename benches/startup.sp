Jerra bias start-up after a 10 us supply ramp and a 100 ns supply step
* ---------------------------------------------------------------------------
* startup.sp   bias start-up and injector release on supply ramp and step
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* ================================================================ supply
* 0 to vdd in trise, with pd held low all the way
.param trise = 10u
vdd   vdd  0    pwl(0 0 {trise} {vdd})
vpd   pdin 0    0
rpd   pdin pd   100

* ================================================================ follower
* Mid-supply follows the ramp. The bias is loaded by the stages that it
* feeds, so their gates and start-up currents are the real ones.
emid  mid  0    vdd 0 0.5
cload out  0    10p
rload out  mid  10k
rinp  mid  inp  1k

xdut  vdd 0 inp out out pd jerra

.save v(vdd) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc)

.control

* ================================================================ cases
* The 10 us ramp is slow enough for the bias to settle inside it, so the
* 100 ns step is run as well to time the start-up itself. Both records end
* 15 us after the supply has reached vdd.
set index = 0
foreach rise 10u 100n
  let t_stop = $rise + 15u
  let t_tail = t_stop - 1u
  set t_stop = "$&t_stop"
  set t_tail = "$&t_tail"
  alterparam trise = $rise
  reset
  tran 1n $t_stop 0 5n

  let t_edge = $rise
  let t_end  = $t_stop
  * injector current out of pcore through MN7, core current of MN1
  let i_inj  = abs({current xdut jerra pcore pdx_b xbias_inject})
  let i_core = {current xdut jerra xbias_ncore xbias_ncore vss}

  * final state, from the last microsecond
  meas tran vdd_v    avg v(vdd)        from=$t_tail to=$t_stop
  meas tran vbp_v    avg v(xdut.vbp)   from=$t_tail to=$t_stop
  meas tran vbpc_v   avg v(xdut.vbpc)  from=$t_tail to=$t_stop
  meas tran vbn_v    avg v(xdut.vbn)   from=$t_tail to=$t_stop
  meas tran vbnc_v   avg v(xdut.vbnc)  from=$t_tail to=$t_stop
  meas tran inj_end  avg i_inj         from=$t_tail to=$t_stop
  meas tran core_end avg i_core        from=$t_tail to=$t_stop

  * settling
  * Unsettled is any of: an output outside 2% of its final value (vbp and
  * vbpc as their distance from vdd), the injector at 1% or more of the
  * current of one core branch (MN1), or that branch below 0.25 uA. The last
  * condition catches a core that never starts, whose levels sit at the rails.
  let vsg_p  = vdd_v - vbp_v
  let vsg_pc = vdd_v - vbpc_v
  let out_p  = abs(v(vdd) - v(xdut.vbp)  - vsg_p)  gt 0.02 * vsg_p
  let out_pc = abs(v(vdd) - v(xdut.vbpc) - vsg_pc) gt 0.02 * vsg_pc
  let out_n  = abs(v(xdut.vbn)  - vbn_v)  gt 0.02 * vbn_v
  let out_nc = abs(v(xdut.vbnc) - vbnc_v) gt 0.02 * vbnc_v
  let firing = i_inj ge 0.01 * i_core
  let dead   = i_core lt 0.25u
  let unsettled = (out_p + out_pc + out_n + out_nc + firing + dead) gt 0
  let t_last = vecmax(time * unsettled)

  * A start-up still unsettled in the last 0.5 us reads the whole record,
  * which fails the row instead of leaving it unmeasured.
  if t_last ge t_end - 0.5u
    echo "startup: bias not settled or injector still on at the end of the $rise edge record"
    let never  = 1
    let t_last = t_end
  else
    let never = 0
  end

  * counted from the moment the supply reaches vdd, 0 if settled before it
  let t_case = (t_last - t_edge) * 1e6
  if t_case lt 0
    let t_case = 0
  end
  let t_total = t_last * 1e6
  let inj_na  = inj_end * 1e9
  let core_ua = core_end * 1e6

  if $index eq 0
    set t_ramp = "$&t_case"
    set t_ramp_total = "$&t_total"
    set never_ramp = "$&never"
    set inj_ramp = "$&inj_na"
    set core_ramp = "$&core_ua"
  else
    set t_step = "$&t_case"
    set t_step_total = "$&t_total"
    set never_step = "$&never"
    set inj_step = "$&inj_na"
    set core_step = "$&core_ua"
  end
  let next = $index + 1
  set index = "$&next"
end

* ================================================================ figures
* t_ramp_us and t_step_us count from the end of each supply edge, and
* t_ramp_total_us from the start of the ramp. t_start_us is the later case.
let t_ramp_us       = $t_ramp
let t_ramp_total_us = $t_ramp_total
let t_step_us       = $t_step
let t_start_us      = max($t_ramp, $t_step)
let unsettled       = max($never_ramp, $never_step)
let i_inj_ramp_na   = $inj_ramp
let i_inj_step_na   = $inj_step
let i_inj_final_na  = max($inj_ramp, $inj_step)
let i_core_ua       = min($core_ramp, $core_step)
echo "i_inj_ramp_na = $&i_inj_ramp_na"
echo "i_inj_step_na = $&i_inj_step_na"
echo "i_inj_final_na = $&i_inj_final_na"
echo "i_core_ua = $&i_core_ua"
echo "unsettled = $&unsettled"
echo "t_ramp_total_us = $&t_ramp_total_us"
echo "t_ramp_us = $&t_ramp_us"
echo "t_step_us = $&t_step_us"
echo "t_start_us = $&t_start_us"
.endc

.end
