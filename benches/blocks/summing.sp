* jerra_summing block bench, loaded by the output stage
* ---------------------------------------------------------------------------
* summing.sp   branch and class-AB currents with out held at mid-supply
* ---------------------------------------------------------------------------

* supplies and bias
vdd    vdd   0  {vdd}
vmid   mid   0  {vdd/2}
vpdx   pdx   0  0
vpdxb  pdx_b 0  {vdd}
xbias  vdd 0 pdx pdx_b vbp vbpc vbn vbnc jerra_bias

* pmos pair drain currents, as when the pmos pair holds the tail
ifn1   vdd   fn1  25u
ifn2   vdd   fn2  25u

* bench servo
* A trim current into fn2 holds out at mid-supply; its value is the
* stage's own current imbalance.
vtrim  fn2t  fn2  0
gtrim  0     fn2t out mid 1m

xsum   vdd 0 fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1 jerra_summing
xout   vdd 0 gp gn gp gn out pdx pdx_b pd1 nd1 jerra_output
cload  out   0    10p
rload  out   mid  10k

.control
save v(gp) v(gn) v(xsum.na) v(xsum.nb) v(fn1) v(fp1) i(vtrim)
+ @n.xsum.xmp6.nsg13_hv_pmos[ids] @n.xsum.xmpc.nsg13_hv_pmos[ids] @n.xsum.xmnc.nsg13_hv_nmos[ids]
+ @n.xout.xmpo.nsg13_hv_pmos[ids]
op
let ibranch = 1e6*@n.xsum.xmp6.nsg13_hv_pmos[ids]
let impc    = 1e6*@n.xsum.xmpc.nsg13_hv_pmos[ids]
let imnc    = 1e6*@n.xsum.xmnc.nsg13_hv_nmos[ids]
let iq      = 1e6*@n.xout.xmpo.nsg13_hv_pmos[ids]
let itrim   = 1e9*i(vtrim)
let vgp = v(gp)
let vgn = v(gn)
let vfn = v(fn1)
let vfp = v(fp1)
echo "branch_ua = $&ibranch"
echo "mpc_ua = $&impc"
echo "mnc_ua = $&imnc"
echo "iq_out_ua = $&iq"
echo "trim_na = $&itrim"
echo "gp_v = $&vgp"
echo "gn_v = $&vgn"
echo "fn_v = $&vfn"
echo "fp_v = $&vfp"
.endc
.end
