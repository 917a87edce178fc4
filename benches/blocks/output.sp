* jerra_output block bench with the specified load
* ---------------------------------------------------------------------------
* output.sp   quiescent current, output transconductance and swing
* ---------------------------------------------------------------------------

* supplies
vdd    vdd   0  {vdd}
vmid   mid   0  {vdd/2}
vpdx   pdx   0  0
vpdxb  pdx_b 0  {vdd}

* gate drive
* gn comes from the block's own 1/35 replica diode at 10 uA, and gp from a bench servo
* that holds out at mid-supply, as the class-AB loop does.
ignr   vdd   nd1  10u
rgn    nd1   gn   10k
egp    gp    0    vol='min(max(v(vdd) - 0.9 + 20*(v(out) - v(mid)), 0), v(vdd))'

xout   vdd 0 gp gn gp gn out pdx pdx_b pd1 nd1 jerra_output
cload  out   0    10p
rload  out   mid  10k

.control
save v(gp) v(gn) v(out) @n.xout.xmpo.nsg13_hv_pmos[ids] @n.xout.xmpo.nsg13_hv_pmos[gm] @n.xout.xmno.nsg13_hv_nmos[gm]
op
let iq   = 1e6*@n.xout.xmpo.nsg13_hv_pmos[ids]
let gmo  = 1e3*(@n.xout.xmpo.nsg13_hv_pmos[gm] + @n.xout.xmno.nsg13_hv_nmos[gm])
let p2   = gmo*1e-3/(2*3.14159265*10.3e-12)/1e6
let vgp  = v(gp)
echo "iq_out_ua = $&iq"
echo "gm_out_ms = $&gmo"
echo "p2_load_mhz = $&p2"
echo "gp_v = $&vgp"
.endc
.end
