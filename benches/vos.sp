* jerra input offset, one mismatch sample
* ---------------------------------------------------------------------------
* vos.sp   follower offset at vicm after release from power-down
* ---------------------------------------------------------------------------
.include ip/jerra.spice
.param vicm = {vdd/2}

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* follower at vicm, mid-supply unless set
vcm   cm   0    {vicm}
rinp  cm   inp  1k

xdut  vdd 0 inp out out pd jerra

.control
save v(inp) v(out)
* The channel's bias comes up on a 0.5 us ramp, and the summing stage
* wakes in a few ns somewhere along it. With the default step ngspice
* stepped over that edge in a few mismatch samples at ss_cold and stopped
* on a step too small, so the step is held to 20 ns.
tran 50n 4u 0 20n
meas tran vout avg v(out) from=3.5u to=4u
meas tran vin  avg v(inp) from=3.5u to=4u
let vos_mv = 1e3*(vout - vin)
echo "vos_mv = $&vos_mv"
.endc
.end
