* jerra wake-up from power-down
* ---------------------------------------------------------------------------
* wakeup.sp   follower at mid-supply, awake reference and released record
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

* The hint puts the reference's operating point on the running bias
* whatever its start-up does. In power-down the switches fix that node, so
* the released record still starts from zero current.
.nodeset v(xdut.pcore)={vdd-1.0}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(out) i(vdd) v(xdut.gp) v(xdut.gn)

* awake reference
* The finals come from a follower that never saw power-down, because in
* power-down the load already holds out at its final value.
alter @vpd[pulse] = [ 0 0 1u 5n 5n 1 2 ]
tran 10n 12u
wrdata wake_ref.txt v(pd) v(out) i(vdd) v(xdut.gp) v(xdut.gn)
let vtop = v(vdd)[0]

* release at 1 us
alter @vpd[pulse] = [ $&vtop 0 1u 5n 5n 1 2 ]
tran 2n 12u
wrdata wake.txt v(pd) v(out) i(vdd) v(xdut.gp) v(xdut.gn)
.endc
.end
