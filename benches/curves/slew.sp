* jerra slew rate and settling curve
* ---------------------------------------------------------------------------
* slew.sp   follower steps of 2 V and 20 mV around mid-supply
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    0
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* follower, input through 1 kOhm
* Each step rises at 1 us and falls at 4 us, with 1 ns edges.
vstep cm   0    pulse({vdd/2 - 1} {vdd/2 + 1} 1u 1n 1n 3u 8u)
rinp  cm   inp  1k

xdut  vdd 0 inp out out pd jerra

.control
set wr_singlescale
set wr_vecnames
save v(cm) v(out)

* ================================================================ steps
* measure.py step takes each edge's slew rate from 10% to 90% of the output
* step and its settling time to 0.1% of the step from the 50% point of the
* input edge. The 20 mV step settles to 20 uV, so both runs take
* tolerances far under that and 1 ns steps at most.
option reltol=1e-6 vntol=1e-7
tran 1n 7u 0 1n
wrdata step_2v.txt v(cm) v(out)

let low  = v(cm)[0] + 0.99
let high = low + 0.02
alter @vstep[pulse] = [ $&low $&high 1u 1n 1n 3u 8u ]
tran 1n 7u 0 1n
wrdata step_20mv.txt v(cm) v(out)
.endc
.end
