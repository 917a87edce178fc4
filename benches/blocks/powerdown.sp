* jerra_powerdown block bench
* ---------------------------------------------------------------------------
* powerdown.sp   buffer delay into the switch gates
* ---------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vpd    pdin  0  pulse(0 {vdd} 100n 5n 5n 400n 800n)
rpd    pdin  pd 100

* switch gates of every block, estimated
cpdx   pdx   0  60f
cpdxb  pdx_b 0  60f

xpd    vdd 0 pd pdx pdx_b jerra_powerdown

.control
save v(vdd) v(pd) v(pdx) v(pdx_b) i(vdd)
tran 0.2n 900n
let half = v(vdd)[0]/2
meas tran t_on  trig v(pd) val=$&half rise=1 targ v(pdx) val=$&half rise=1
meas tran t_off trig v(pd) val=$&half fall=1 targ v(pdx) val=$&half fall=1
meas tran istat avg i(vdd) from=400n to=480n
let t_on_ns  = 1e9*t_on
let t_off_ns = 1e9*t_off
let istat_na = 1e9*abs(istat)
echo "t_assert_ns = $&t_on_ns"
echo "t_release_ns = $&t_off_ns"
echo "idd_static_na = $&istat_na"
.endc
.end
