* jerra power-down currents
* ---------------------------------------------------------------------------
* pdcur.sp   output leakage and supply current in power-down
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies
* The out pin is forced directly by vforce with no load, because a load to
* mid-supply would carry far more than the leakage being measured.
vdd    vdd  0    {vdd}
vpd    pdin 0    pwl(0 0 1u 0 1.005u {vdd})
rpd    pdin pd   100
vforce out  0    0

* inputs at mid-supply, loop open
vcm    cm   0    {vdd/2}
rinp   cm   inp  1k
rinn   cm   inn  1k

xdut   vdd 0 inp inn out pd jerra

.control
save i(vforce) i(vdd) v(vdd)

* output at vss
tran 10n 6u
meas tran ilo  avg i(vforce) from=5u to=6u
meas tran isup avg i(vdd)   from=5u to=6u
let vtop = v(vdd)[0]

* output at vdd
alter vforce dc = $&vtop
tran 10n 6u
meas tran ihi  avg i(vforce) from=5u to=6u
meas tran isup2 avg i(vdd)  from=5u to=6u

let iout_lo_na = 1e9*abs(tran1.ilo)
let iout_hi_na = 1e9*abs(ihi)
let iout_na = max(iout_lo_na, iout_hi_na)
let ipd_ua = 1e6*max(abs(tran1.isup), abs(isup2))
echo "iout_low_na = $&iout_lo_na"
echo "iout_high_na = $&iout_hi_na"
echo "iout_na = $&iout_na"
echo "ipd_ua = $&ipd_ua"
.endc
.end
