* jerra model parameters of the Miller branches
* ---------------------------------------------------------------------------
* miller.sp   compensation capacitance and zero resistance
* ---------------------------------------------------------------------------

* supplies, output held at mid-supply
vdd    vdd   0  {vdd}
vpdx   pdx   0  0
vpdxb  pdx_b 0  {vdd}
vout   out   0  {vdd/2}

* output gates parked as in the follower
vgp    gp    0  {vdd-0.9}
vgn    gn    0  0.75

* both Miller returns driven together
vc     c     0  dc {vdd/2} ac 1
vmcp   c     cp 0
vmcn   c     cn 0

xout   vdd 0 gp gn cp cn out pdx pdx_b pd1 nd1 jerra_output

.control
save i(vmcp) i(vmcn)
ac lin 1 1meg 1meg
let z  = 1/(i(vmcp) + i(vmcn))
let rz = real(z)
let cc = -1/(2*pi*1e6*imag(z))
let cc_pf  = 1e12*cc
let rz_ohm = rz
echo "cc_pf = $&cc_pf"
echo "rz_ohm = $&rz_ohm"
.endc
.end
