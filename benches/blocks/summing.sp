* jerra_summing block bench in a unity-gain follower
* ---------------------------------------------------------------------------
* summing.sp   the stage's own supply current, read at its pins
* ---------------------------------------------------------------------------
.include ip/jerra_powerdown.spice
.include ip/jerra_bias.spice
.include ip/jerra_channel_bias.spice
.include ip/jerra_input.spice
.include ip/jerra_output.spice

* supplies, power-down release and load
vdd    vdd   0     {vdd}
vmid   mid   0     {vdd/2}
vpd    pdin  0     pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd    pdin  pd    100
cload  out   0     10p
rload  out   mid   10k

* follower input at mid-supply
vcm    cm    0     {vdd/2}
rinp   cm    inp   1k

* ammeters on the summing stage's own pins
* pd1 carries the nmos stack's 10 uA, which the output stage's replica feeds.
vmdd   vdd   sdd   0
vmss   sss   0     0
vmpd1  pd1o  pd1   0

xpd    vdd 0 pd pdx pdx_b                                   jerra_powerdown
xbias  vdd 0 pdx pdx_b pcore                       jerra_bias
xcbias vdd 0 pdx pdx_b pcore vbp vbpc vbn vbnc     jerra_channel_bias
xin    vdd 0 inp out vbp vbn pdx pdx_b fp1 fp2 fn1 fn2      jerra_input
xsum   sdd sss fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1 jerra_summing
xout   vdd 0 gp gn gp gn out pdx pdx_b pd1o nd1             jerra_output

.control
save i(vmdd) i(vmss) i(vmpd1) v(out) v(mid)
tran 10n 8u
meas tran idd avg i(vmdd)  from=7u to=8u
meas tran iss avg i(vmss)  from=7u to=8u
meas tran ipd avg i(vmpd1) from=7u to=8u
meas tran vout avg v(out)  from=7u to=8u
let idd_ua  = 1e6*idd
let iss_ua  = 1e6*iss
let ipd1_ua = 1e6*ipd
let isum_ua = idd_ua + ipd1_ua
let out_mv  = 1e3*(vout - v(mid)[0])
echo "idd_ua = $&idd_ua"
echo "iss_ua = $&iss_ua"
echo "ipd1_ua = $&ipd1_ua"
echo "isum_ua = $&isum_ua"
echo "out_mv = $&out_mv"
.endc
.end
