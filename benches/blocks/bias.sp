Jerra bias block bench, wake from power-down into the amplifier's own stages
* ---------------------------------------------------------------------------
* bias.sp   bias core supply current and wake-up, read at its ports
* ---------------------------------------------------------------------------
.include ip/jerra_powerdown.spice
.include ip/jerra_channel_bias.spice
.include ip/jerra_input.spice
.include ip/jerra_summing.spice
.include ip/jerra_output.spice

* ================================================================ supplies
vdd    vdd   0     {vdd}
vmid   mid   0     {vdd/2}

* The core takes vdd and vss through its own ammeters.
vmvdd  vdd   vddb  0
vmvss  vssb  0     0

* ================================================================ power-down
* released at 2 us, 5 ns edges, 100 Ohm source
vpd    pdin  0     pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpd    pdin  pd    100

* ================================================================ follower
* The channel's bias and stages are the amplifier's own, wired as the top
* level does, in a follower at mid-supply with the specified load.
vcm    cm    0     {vdd/2}
rinp   cm    inp   1k
cload  out   0     10p
rload  out   mid   10k

xpd    vdd 0 pd pdx pdx_b jerra_powerdown
xbias  vddb vssb pdx pdx_b pcore jerra_bias
xcbias vdd 0 pdx pdx_b pcore vbp vbpc vbn vbnc jerra_channel_bias
xin    vdd 0 inp out vbp vbn pdx pdx_b fp1 fp2 fn1 fn2 jerra_input
xsum   vdd 0 fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1 jerra_summing
xout   vdd 0 gp gn gp gn out pdx pdx_b pd1 nd1 jerra_output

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

.save v(vdd) v(pcore) v(vbp) v(vbpc) v(vbn) v(vbnc) i(vmvdd) i(vmvss)

.control
tran 1n 5u 0 2n

* ================================================================ levels
meas tran vdd_v     avg v(vdd)     from=4.8u to=5u
meas tran vbp_v     avg v(vbp)     from=4.8u to=5u
meas tran vbpc_v    avg v(vbpc)    from=4.8u to=5u
meas tran vbn_v     avg v(vbn)     from=4.8u to=5u
meas tran vbnc_v    avg v(vbnc)    from=4.8u to=5u
meas tran irun      avg i(vmvdd)   from=4.8u to=5u
meas tran iret      avg i(vmvss)   from=4.8u to=5u
meas tran ioff      avg i(vmvdd)   from=1.5u to=1.95u

* ================================================================ wake
* vbp and vbpc are judged as their distance from vdd, because 2% of the
* gate voltage itself would allow a 20% error in the PU current.
let vsg_p  = vdd_v - vbp_v
let vsg_pc = vdd_v - vbpc_v
let out_p  = abs(v(vdd) - v(vbp)  - vsg_p)  gt 0.02 * vsg_p
let out_pc = abs(v(vdd) - v(vbpc) - vsg_pc) gt 0.02 * vsg_pc
let out_n  = abs(v(vbn)  - vbn_v)  gt 0.02 * vbn_v
let out_nc = abs(v(vbnc) - vbnc_v) gt 0.02 * vbnc_v
let unsettled = (out_p + out_pc + out_n + out_nc) gt 0
let t_last = vecmax(time * unsettled)

* ================================================================ figures
let idd_bias_ua = irun * 1e6
let iss_bias_ua = iret * 1e6
let ipd_bias_na = ioff * 1e9
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "idd_bias_ua = $&idd_bias_ua"
echo "iss_bias_ua = $&iss_bias_ua"
echo "ipd_bias_na = $&ipd_bias_na"

* from the 50% point of the pd edge, none if still unsettled at the end or
* if the core never started, whose levels then hold from the start
if t_last ge 4.8u
  echo "bias: outputs not settled at the end of the run"
else
  if idd_bias_ua lt 1
    echo "bias: core not running"
  else
    let t_wake_bias_us = (t_last - 2.0025u) * 1e6
    echo "t_wake_bias_us = $&t_wake_bias_us"
  end
end
.endc

.end
