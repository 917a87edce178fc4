* jerra input noise
* ---------------------------------------------------------------------------
* noise.sp   input-referred noise density of the follower
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
vpd   pdin 0    0
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* follower
* The source resistor is made noiseless so that the figure is the
* amplifier's own.
vcm   cm   0    dc {vdd/2} ac 1
rinp  cm   inp  1k noisy=0

xdut  vdd 0 inp out out pd jerra

.control
noise v(out) vcm lin 1 1k 1k
noise v(out) vcm lin 1 100k 100k
let vn_1k_nv   = 1e9*noise1.inoise_spectrum
let vn_100k_nv = 1e9*noise2.inoise_spectrum
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
