* jerra_output block bench, a unity follower with the specified load
* ---------------------------------------------------------------------------
* output.sp   output quiescent current and transconductance at the ports
* ---------------------------------------------------------------------------
.include ip/jerra_powerdown.spice
.include ip/jerra_bias.spice
.include ip/jerra_channel_bias.spice
.include ip/jerra_input.spice
.include ip/jerra_summing.spice

* supplies and load
vdd    vdd   0    {vdd}
vmid   mid   0    {vdd/2}
vpd    pdin  0    dc 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd    pdin  pd   100
cload  out   0    10p
rload  out   mid  10k

* Held open in the transient. For the ac run it becomes 1 F, which holds out
* still, so the port currents carry only the gate drive.
chold  out   mid  1f

* follower at mid-supply
vcm    cm    0    dc {vdd/2} ac 1
rinp   cm    inp  1k

* the other leaves, wired as at the top level
xpd    vdd 0 pd pdx pdx_b                                  jerra_powerdown
xbias  vdd 0 pdx pdx_b pcore                       jerra_bias
xcbias vdd 0 pdx pdx_b pcore vbp vbpc vbn vbnc     jerra_channel_bias
xin    vdd 0 inp out vbp vbn pdx pdx_b fp1 fp2 fn1 fn2     jerra_input
xsum   vdd 0 fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1 jerra_summing

* top-level wire loads, estimated
cw1    vbp   0    20f
cw2    vbpc  0    20f
cw3    vbn   0    20f
cw4    vbnc  0    20f
cw5    pdx   0    30f
cw6    pdx_b 0    30f
cw7    pd1   0    10f
cw8    nd1   0    10f

* output stage behind its own ammeters
* Each reads positive in the normal direction: into the supply pin, out of
* the vss pin, out of the pd1 replica into its stack, into the nd1 replica
* and out of out into the load.
vmdd   vdd   vddo  0
vmss   vsso  0     0
vmpd   pd1o  pd1   0
vmnd   nd1   nd1o  0
vmout  outo  out   0
xout   vddo vsso gp gn gp gn outo pdx pdx_b pd1o nd1o jerra_output

.control
save i(vmdd) i(vmss) i(vmpd) i(vmnd) i(vmout) v(vdd) v(out) v(gp) v(gn)

* ================================================================ quiescent
* Idle current from a transient after release from power-down, so a dead
* start-up cannot pass as a running operating point.
tran 10n 8u
meas tran ivdd avg i(vmdd)  from=7u to=8u
meas tran ivss avg i(vmss)  from=7u to=8u
meas tran ipd1 avg i(vmpd)  from=7u to=8u
meas tran ind1 avg i(vmnd)  from=7u to=8u
meas tran iout avg i(vmout) from=7u to=8u
meas tran vout avg v(out)   from=7u to=8u
let iq_out_ua     = 1e6*(ivdd - iout)
let iq_mpo_ua     = 1e6*(ivdd - ipd1)
let iq_mno_ua     = 1e6*(ivss - ind1)
let replica_p_ua  = 1e6*ipd1
let replica_n_ua  = 1e6*ind1
let iload_ua      = 1e6*iout
let ratio_p       = iq_mpo_ua/replica_p_ua
let ratio_n       = iq_mno_ua/replica_n_ua
let vmid          = v(vdd)[0]/2
let out_offset_mv = 1e3*(vout - vmid)
echo "iq_out_ua = $&iq_out_ua"
echo "iq_mpo_ua = $&iq_mpo_ua"
echo "iq_mno_ua = $&iq_mno_ua"
echo "replica_p_ua = $&replica_p_ua"
echo "replica_n_ua = $&replica_n_ua"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "iload_ua = $&iload_ua"
echo "out_offset_mv = $&out_offset_mv"

* ================================================================ gm
* The summing stage drives both gates from the input. With out held, each
* transistor's drain current is its supply pin's less its replica's.
alter chold = 1
ac lin 1 1k 1k
let gm_p_ms = 1e3*mag((i(vmdd) - i(vmpd))/v(gp))
let gm_n_ms = 1e3*mag((i(vmss) - i(vmnd))/v(gn))
let gm_o_ms = gm_p_ms + gm_n_ms
let p2_load_mhz = 1e-3*gm_o_ms/(2*pi*10e-12)/1e6
echo "gm_p_ms = $&gm_p_ms"
echo "gm_n_ms = $&gm_n_ms"
echo "gm_out_ms = $&gm_o_ms"
echo "p2_load_mhz = $&p2_load_mhz"
.endc
.end
