* jerra model parameters of the Miller branches
* ---------------------------------------------------------------------------
* miller.sp   compensation capacitance and zero resistance
* ---------------------------------------------------------------------------

* output held at mid-supply, both Miller returns driven together
* model/bench.py adds jerra_miller, the zero resistors, Miller capacitors
* and the capacitors on the nets between them, taken from the macro's own
* netlist. In the macro the returns are the gates gp and gn, whose other
* loads must not count.
vout   out   0  {vdd/2}
vc     c     0  dc {vdd/2} ac 1
vmcp   c     cp 0
vmcn   c     cn 0

xmiller cp cn out 0 jerra_miller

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
