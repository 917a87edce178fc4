Jerra bias block bench, wake from power-down into the next-stage loads
* ---------------------------------------------------------------------------
* bias.sp   jerra_bias alone, wake-up and levels
* ---------------------------------------------------------------------------

* ================================================================ supplies
* The loads have their own supply so that vdd carries the block current only.
vdd    vdd    0 {vdd}
vload  vddl   0 {vdd}

* ================================================================ power-down
* released at 2 us, 5 ns edges, 100 Ohm source
vpdx   pdx_s  0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
vpdxb  pdxb_s 0 pwl(0 0      2u 0      2.005u {vdd})
rpdx   pdx_s  pdx   100
rpdxb  pdxb_s pdx_b 100

xdut vdd 0 pdx pdx_b vbp vbpc vbn vbnc jerra_bias

* ================================================================ loads
* The next stage as real devices, lumped by unit: 40 PU on vbp, 30 PCU on
* vbpc, 10 NU on vbn, 30 NCU on vbnc. Thirty PU and PCU feed thirty NCU over
* a low-voltage NU mirror, like the folded branches of the summing stage,
* and this stack gives Iu and both cascode nodes. vmeas reads 30 Iu.

* 30 folded branches
xlpu   pcas   vbp   vddl vddl sg13_hv_pmos w=180u l=2u ng=30 as=36p   ad=34.2p ps=204u  pd=191.4u
xlpcu  pdrain vbpc  pcas vddl sg13_hv_pmos w=180u l=1u ng=30 as=36p   ad=34.2p ps=204u  pd=191.4u
vmeas  pdrain nmir  0
xlncu  nmir   vbnc  ncas 0    sg13_hv_nmos w=60u  l=1u ng=30 as=12p   ad=11.4p ps=76u   pd=71.4u
xlnu   ncas   nmir  0    0    sg13_hv_nmos w=60u  l=2u ng=30 as=12p   ad=11.4p ps=76u   pd=71.4u

* 10 PU and 10 NU, each into a resistor that drops 0.5 V at Iu
xlpu10 pload  vbp   vddl vddl sg13_hv_pmos w=60u  l=2u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
rlpu10 pload  0     10k
xlnu10 nload  vbn   0    0    sg13_hv_nmos w=20u  l=2u ng=10 as=4.4p  ad=3.8p  ps=28.4u pd=23.8u
rlnu10 vddl   nload 10k

.save v(vdd) v(vbp) v(vbpc) v(vbn) v(vbnc) v(pcas) v(ncas) i(vdd) i(vmeas)
.save @n.xdut.xmn7.nsg13_hv_nmos[ids]

.control
tran 1n 5u 0 2n

* ================================================================ levels
meas tran vdd_v     avg v(vdd)    from=4.8u to=5u
meas tran vbp_v     avg v(vbp)    from=4.8u to=5u
meas tran vbpc_v    avg v(vbpc)   from=4.8u to=5u
meas tran vbn_v     avg v(vbn)    from=4.8u to=5u
meas tran vbnc_v    avg v(vbnc)   from=4.8u to=5u
meas tran pcas_v    avg v(pcas)   from=4.8u to=5u
meas tran ncas_v    avg v(ncas)   from=4.8u to=5u
meas tran ibranch   avg i(vmeas)  from=4.8u to=5u
meas tran irun      avg i(vdd)    from=4.8u to=5u
meas tran ioff      avg i(vdd)    from=1.5u to=1.95u
meas tran inj_end   avg @n.xdut.xmn7.nsg13_hv_nmos[ids] from=4.8u to=5u

* ================================================================ wake
* vbp and vbpc are judged as their distance from vdd, because 2% of the
* gate voltage itself would allow a 20% error in the PU current.
let vsg_p  = vdd_v - vbp_v
let vsg_pc = vdd_v - vbpc_v
let out_p  = abs(v(vdd) - v(vbp)  - vsg_p)  gt 0.02 * vsg_p
let out_pc = abs(v(vdd) - v(vbpc) - vsg_pc) gt 0.02 * vsg_pc
let out_n  = abs(v(vbn)  - vbn_v)  gt 0.02 * vbn_v
let out_nc = abs(v(vbnc) - vbnc_v) gt 0.02 * vbnc_v
let unsettled = (out_p + out_pc + out_n + out_nc) gt 0
let t_last = vecmax(time * unsettled)

* ================================================================ figures
let iu_ua          = ibranch / 30 * 1e6
let pcas_vsd_v     = vdd_v - pcas_v
let ncas_vds_v     = ncas_v
let idd_bias_ua    = -irun * 1e6
let ipd_bias_na    = -ioff * 1e9
let i_inj_final_na = abs(inj_end) * 1e9
echo "iu_ua = $&iu_ua"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "pcas_vsd_v = $&pcas_vsd_v"
echo "ncas_vds_v = $&ncas_vds_v"
echo "idd_bias_ua = $&idd_bias_ua"
echo "ipd_bias_na = $&ipd_bias_na"
echo "i_inj_final_na = $&i_inj_final_na"

* from the 50% point of the pdx edge, none if still unsettled at the end
if t_last ge 4.8u
  echo "bias: outputs not settled at the end of the run"
else
  let t_wake_bias_us = (t_last - 2.0025u) * 1e6
  echo "t_wake_bias_us = $&t_wake_bias_us"
end
.endc

.end
