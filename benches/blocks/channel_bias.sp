Jerra channel bias block bench, a channel asleep and waking beside a running core
* ---------------------------------------------------------------------------
* channel_bias.sp   sleeping channel current, line wake-up, pcore steps
* ---------------------------------------------------------------------------
.include ip/jerra_powerdown.spice
.include ip/jerra_bias.spice
.include ip/jerra_input.spice
.include ip/jerra_summing.spice
.include ip/jerra_output.spice

* ================================================================ supplies
* The core and the channel take the same voltage, and the channel's own
* blocks draw theirs through an ammeter.
vdd    vdd   0     {vdd}
vmch   vdd   vddch 0
vmid   mid   0     {vdd/2}

* ================================================================ power-down
* The core runs throughout. The channel sleeps until 3 us and again from
* 6 us, 5 ns edges, 100 Ohm source.
vpdc   pdc   0     0
vpd    pdin  0     pwl(0 {vdd} 3u {vdd} 3.005u 0 6u 0 6.005u {vdd})
rpd    pdin  pd    100

xpdc   vdd 0 pdc pdxc pdxc_b jerra_powerdown
xbias  vdd 0 pdxc pdxc_b pcore jerra_bias

* ================================================================ channel
* A follower at mid-supply with the specified load, its stages wired as the
* top level does.
vcm    cm    0     {vdd/2}
rinp   cm    inp   1k
cload  out   0     10p
rload  out   mid   10k

xpd    vddch 0 pd pdx pdx_b jerra_powerdown
xcbias vddch 0 pdx pdx_b pcore vbp vbpc vbn vbnc jerra_channel_bias
xin    vddch 0 inp out vbp vbn pdx pdx_b fp1 fp2 fn1 fn2 jerra_input
xsum   vddch 0 fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1 jerra_summing
xout   vddch 0 gp gn gp gn out pdx pdx_b pd1 nd1 jerra_output

* top-level wire loads, estimated
cw0    pcore 0     20f
cw1    vbp   0     20f
cw2    vbpc  0     20f
cw3    vbn   0     20f
cw4    vbnc  0     20f
cw5    pdx   0     30f
cw6    pdx_b 0     30f
cw7    pd1   0     10f
cw8    nd1   0     10f

.save v(vdd) v(pdx) v(pcore) v(vbp) v(vbpc) v(vbn) v(vbnc) i(vmch) i(vdd)

.control
tran 1n 7.2u 0 1n

* ================================================================ asleep
meas tran isleep    avg i(vmch)    from=2.5u to=2.95u
meas tran itotal    avg i(vdd)     from=2.5u to=2.95u
meas tran pcore_v   avg v(pcore)   from=2.5u to=2.95u

* ================================================================ running
meas tran vdd_v     avg v(vdd)     from=5.8u to=5.99u
meas tran vbp_v     avg v(vbp)     from=5.8u to=5.99u
meas tran vbpc_v    avg v(vbpc)    from=5.8u to=5.99u
meas tran vbn_v     avg v(vbn)     from=5.8u to=5.99u
meas tran vbnc_v    avg v(vbnc)    from=5.8u to=5.99u
meas tran irun      avg i(vmch)    from=5.8u to=5.99u

* ================================================================ wake
* from the 50% point of the channel's pdx, vbp and vbpc judged as their
* distance from vdd like the core's own bench
meas tran t_pdx when v(pdx)={vdd/2} fall=1
let vsg_p  = vdd_v - vbp_v
let vsg_pc = vdd_v - vbpc_v
let out_p  = abs(v(vdd) - v(vbp)  - vsg_p)  gt 0.02 * vsg_p
let out_pc = abs(v(vdd) - v(vbpc) - vsg_pc) gt 0.02 * vsg_pc
let out_n  = abs(v(vbn)  - vbn_v)  gt 0.02 * vbn_v
let out_nc = abs(v(vbnc) - vbnc_v) gt 0.02 * vbnc_v
let unsettled = (out_p + out_pc + out_n + out_nc) gt 0
let t_last = vecmax(time * unsettled * (time lt 5.99u))

* ================================================================ pcore steps
* The largest excursion of the shared line from its running level through
* each edge, from 10 ns before the edge to 1 us after it, past the end of
* the copy's switch ramp.
meas tran pcore_wake  avg v(pcore) from=2.79u to=2.99u
meas tran pcore_sleep avg v(pcore) from=5.79u to=5.99u
let dev_wake  = abs(v(pcore) - pcore_wake)
let dev_sleep = abs(v(pcore) - pcore_sleep)
meas tran step_wake  max dev_wake  from=2.99u to=4u
meas tran step_sleep max dev_sleep from=5.99u to=7u

* ================================================================ figures
* The core's own current is the total less the channel's, and the sleeping
* figure stands only once the core is seen running.
let icore_ua = (-itotal - isleep) * 1e6
let irun_ua  = irun * 1e6
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "pcore_v = $&pcore_v"
echo "icore_ua = $&icore_ua"
echo "irun_ua = $&irun_ua"
if icore_ua lt 1
  echo "channel_bias: core not running"
else
  let idd_sleep_ua = isleep * 1e6
  echo "idd_sleep_ua = $&idd_sleep_ua"
end
let pcore_step_wake_mv  = step_wake * 1e3
let pcore_step_sleep_mv = step_sleep * 1e3
echo "pcore_step_wake_mv = $&pcore_step_wake_mv"
echo "pcore_step_sleep_mv = $&pcore_step_sleep_mv"
if t_last ge 5.8u
  echo "channel_bias: lines not settled at the end of the run"
else
  let t_lines_us = (t_last - t_pdx) * 1e6
  echo "t_lines_us = $&t_lines_us"
end
.endc

.end
