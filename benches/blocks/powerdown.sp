Jerra power-down buffer block bench, into the switches of every block
* ---------------------------------------------------------------------------
* powerdown.sp   buffer delay on both edges of pd, read at its ports
* ---------------------------------------------------------------------------
.include ip/jerra_bias.spice
.include ip/jerra_channel_bias.spice
.include ip/jerra_input.spice
.include ip/jerra_summing.spice
.include ip/jerra_output.spice

* ================================================================ supplies
vdd    vdd   0     {vdd}
vmid   mid   0     {vdd/2}

* The buffer takes vdd and vss through its own ammeters.
vmvdd  vdd   vddb  0
vmvss  vssb  0     0

* ================================================================ power-down
* released at 200 ns and asserted again at 1.2 us, 5 ns edges, 100 Ohm
vpd    pdin  0     pwl(0 {vdd} 200n {vdd} 205n 0 1.2u 0 1.205u {vdd})
rpd    pdin  pd    100

* ================================================================ follower
* The switch gates of every other block load pdx and pdx_b, wired as the
* top level does, in a follower at mid-supply with the specified load.
vcm    cm    0     {vdd/2}
rinp   cm    inp   1k
cload  out   0     10p
rload  out   mid   10k

xpd    vddb vssb pd pdx pdx_b jerra_powerdown
xbias  vdd 0 pdx pdx_b pcore                       jerra_bias
xcbias vdd 0 pdx pdx_b pcore vbp vbpc vbn vbnc     jerra_channel_bias
xin    vdd 0 inp out vbp vbn pdx pdx_b fp1 fp2 fn1 fn2 jerra_input
xsum   vdd 0 fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1 jerra_summing
xout   vdd 0 gp gn gp gn out pdx pdx_b pd1 nd1 jerra_output

* top-level wire loads, estimated
cw1    vbp   0     20f
cw2    vbpc  0     20f
cw3    vbn   0     20f
cw4    vbnc  0     20f
cw5    pdx   0     30f
cw6    pdx_b 0     30f
cw7    pd1   0     10f
cw8    nd1   0     10f

.save v(vdd) v(pd) v(pdx) v(pdx_b) i(vmvdd)

.control
tran 0.1n 1.5u 0 0.2n

* ================================================================ delays
let half = v(vdd)[0]/2
meas tran t_rel_pdx   trig v(pd) val=$&half fall=1 targ v(pdx)   val=$&half fall=1
meas tran t_rel_pdxb  trig v(pd) val=$&half fall=1 targ v(pdx_b) val=$&half rise=1
meas tran t_asr_pdx   trig v(pd) val=$&half rise=1 targ v(pdx)   val=$&half rise=1
meas tran t_asr_pdxb  trig v(pd) val=$&half rise=1 targ v(pdx_b) val=$&half fall=1
meas tran istat       avg i(vmvdd) from=1.0u to=1.19u

* ================================================================ figures
let release_ns = 1e9 * max(t_rel_pdx, t_rel_pdxb)
let assert_ns  = 1e9 * max(t_asr_pdx, t_asr_pdxb)
let buffer_ns  = max(release_ns, assert_ns)
let istat_na   = 1e9 * istat
echo "t_release_ns = $&release_ns"
echo "t_assert_ns = $&assert_ns"
echo "t_buffer_ns = $&buffer_ns"
echo "idd_static_na = $&istat_na"
.endc
.end
