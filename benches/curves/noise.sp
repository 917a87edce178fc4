* jerra input noise density curve
* ---------------------------------------------------------------------------
* noise.sp   input-referred noise of the follower, 10 Hz to 10 MHz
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
* The source resistor is noiseless, as in the noise bench, so the curve is
* the amplifier's own noise.
vcm   cm   0    dc {vdd/2} ac 1
rinp  cm   inp  1k noisy=0

xdut  vdd 0 inp out out pd jerra

.control
set wr_singlescale
set wr_vecnames

* ================================================================ sweep
* A swept noise analysis leaves the spectrum in noise1 and the integrated
* totals in noise2, so the spectrum plot is selected by name.
noise v(out) vcm dec 20 10 10meg
setplot noise1
let vn_nv = 1e9*inoise_spectrum
wrdata noise.txt vn_nv

* ================================================================ figures
* meas does not take a noise plot. At 20 points a decade from 10 Hz, the
* points 40, 80 and 100 fall on 1 kHz, 100 kHz and 1 MHz.
let vn_1k_nv   = vn_nv[40]
let vn_100k_nv = vn_nv[80]
let vn_1meg_nv = vn_nv[100]
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_1meg_nv = $&vn_1meg_nv"

* ================================================================ contributors
* A summary at every point keeps each device's own output noise. Each
* one-point run's plot is written whole for contributors.py, which names
* the devices by their schematic ones.
set filetype=ascii
noise v(out) vcm lin 1 1k 1k 1
write noise_1k.raw
noise v(out) vcm lin 1 100k 100k 1
write noise_100k.raw
.endc
.end
