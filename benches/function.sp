* jerra whole-circuit record
* ---------------------------------------------------------------------------
* function.sp   follower tracking a rail-to-rail triangle, pd cycled
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    pwl(0 {vdd} 0.3u {vdd} 0.305u 0 12u 0 12.005u {vdd} 15u {vdd} 15.005u 0)
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* triangle from 0.15 V to VDD-0.15 V and back
* The ramps, 0.135 V/us at 3 V, cross the steering transition twice and
* keep the follower's dynamic error near 1 mV.
vsig  sig  0    pwl(0 0.15 2u 0.15 22u {vdd-0.15} 42u 0.15)
rinp  sig  inp  1k

xdut  vdd 0 inp out out pd jerra

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(out) v(pd)
tran 5n 42u
wrdata track.txt v(inp) v(out) v(pd)
.endc
.end
