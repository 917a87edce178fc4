* kit resistors against temperature, and their noise
* ---------------------------------------------------------------------------
* resistors.sp   rsil, rppd and rhigh from -40 C to 85 C, thermal noise
* ---------------------------------------------------------------------------

* one resistor of each kind, 20 squares, each fed from the supply through
* 1 MOhm, about 3 uA, and read as its voltage over its current
vdd   vdd   0    {vdd}
rfsil vdd   nsil 1meg noisy=0
xsil  nsil  ssil 0 rsil  w=1u l=20u
vssil ssil  0    0
rfppd vdd   nppd 1meg noisy=0
xppd  nppd  sppd 0 rppd  w=1u l=20u
vsppd sppd  0    0
rfhi  vdd   nhigh 1meg noisy=0
xhigh nhigh shigh 0 rhigh w=1u l=20u
vshi  shigh 0    0

* noise of the same rsil and rppd, each from an ac-grounded source into a
* capacitor, so the open-circuit density at 10 Hz is sqrt(4kTR)
vns   ns  0    dc 0 ac 1
xnsil ns  nso  0 rsil w=1u l=20u
cnsil nso 0    1p
xnppd ns  npo  0 rppd w=1u l=20u
cnppd npo 0    1p

.control
set wr_singlescale

* ================================================================ temperature
dc temp -40 85 5
let r_sil  = v(nsil)/i(vssil)
let r_ppd  = v(nppd)/i(vsppd)
let r_high = v(nhigh)/i(vshi)
meas dc rsil_cold  find r_sil  at=-40
meas dc rsil_room  find r_sil  at=25
meas dc rsil_hot   find r_sil  at=85
meas dc rppd_cold  find r_ppd  at=-40
meas dc rppd_room  find r_ppd  at=25
meas dc rppd_hot   find r_ppd  at=85
meas dc rhigh_cold find r_high at=-40
meas dc rhigh_room find r_high at=25
meas dc rhigh_hot  find r_high at=85
let rsil_tc_ppm  = 1e6*(rsil_hot - rsil_cold)/(125*rsil_room)
let rppd_tc_ppm  = 1e6*(rppd_hot - rppd_cold)/(125*rppd_room)
let rhigh_tc_ppm = 1e6*(rhigh_hot - rhigh_cold)/(125*rhigh_room)
echo "rsil_ohm = $&rsil_room"
echo "rppd_ohm = $&rppd_room"
echo "rhigh_ohm = $&rhigh_room"
echo "rsil_tc_ppm = $&rsil_tc_ppm"
echo "rppd_tc_ppm = $&rppd_tc_ppm"
echo "rhigh_tc_ppm = $&rhigh_tc_ppm"

* ================================================================ noise
* Read against 4kTR at 27 C, so the ratio is 1 at the typical corner only.
* Each noise run leaves a spectrum plot and a totals plot, so the second
* spectrum is noise3.
op
let r_sil_op = v(nsil)/i(vssil)
let r_ppd_op = v(nppd)/i(vsppd)
noise v(nso) vns dec 10 10 100
setplot noise1
let sil_nv = 1e9*onoise_spectrum[0]
noise v(npo) vns dec 10 10 100
setplot noise3
let ppd_nv = 1e9*onoise_spectrum[0]
setplot op1
let kelvin = 273.15 + 27
let sil_thermal_nv = 1e9*sqrt(4*1.380649e-23*kelvin*r_sil_op)
let ppd_thermal_nv = 1e9*sqrt(4*1.380649e-23*kelvin*r_ppd_op)
let sil_ratio = noise1.sil_nv/sil_thermal_nv
let ppd_ratio = noise3.ppd_nv/ppd_thermal_nv
echo "rsil_noise_nv = $&noise1.sil_nv"
echo "rsil_noise_over_4ktr = $&sil_ratio"
echo "rppd_noise_nv = $&noise3.ppd_nv"
echo "rppd_noise_over_4ktr = $&ppd_ratio"
.endc
.end
