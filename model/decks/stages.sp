* jerra model parameters of the stages
* ---------------------------------------------------------------------------
* stages.sp   operating point of the follower for device readouts
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    0
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* follower at the common mode of each readout
vcm   cm   0    {vdd/2}
rinp  cm   inp  1k

xdut  vdd 0 inp out out pd jerra

* The control section with the device readouts is added by model/bench.py,
* because the flat macro's device names are known only from its netlist.
.end
