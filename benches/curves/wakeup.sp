* jerra wake-up curve
* ---------------------------------------------------------------------------
* wakeup.sp   follower at mid-supply, pd released at 1 us
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    pulse({vdd} 0 1u 5n 5n 1 2)
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* follower at mid-supply
vcm   cm   0    {vdd/2}
rinp  cm   inp  1k

xdut  vdd 0 inp out out pd jerra

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(out) i(vdd)

* ================================================================ record
tran 2n 6u
let idd_ma = -1e3*i(vdd)
wrdata wakeup.txt v(pd) v(out) idd_ma

* ================================================================ figures
meas tran idd_off   avg idd_ma     from=0.5u to=0.95u
meas tran idd_final avg idd_ma     from=5u   to=6u
meas tran out_final avg v(out)     from=5u   to=6u
let out_error = abs(v(out) - out_final)
meas tran out_peak  max out_error  from=1u   to=6u
let idd_off_na      = 1e6*idd_off
let idd_final_ma    = idd_final
let out_final_v     = out_final
let out_peak_dev_mv = 1e3*out_peak
echo "idd_off_na = $&idd_off_na"
echo "idd_final_ma = $&idd_final_ma"
echo "out_final_v = $&out_final_v"
echo "out_peak_dev_mv = $&out_peak_dev_mv"
.endc
.end
