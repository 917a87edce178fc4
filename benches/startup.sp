Jerra bias start-up after a 10 us supply ramp
* ---------------------------------------------------------------------------
* startup.sp   bias start-up and injector release on a supply ramp
* ---------------------------------------------------------------------------

* ================================================================ supply
* 0 to vdd in 10 us, with the bias awake all the way (pdx at vss, pdx_b at vdd)
vdd    vdd 0 pwl(0 0 10u {vdd})

xdut vdd 0 0 vdd vbp vbpc vbn vbnc jerra_bias

* ================================================================ loads
* Next stage as real devices, lumped by unit, on the same ramp: 40 PU on
* vbp, 30 PCU on vbpc, 10 NU on vbn, 30 NCU on vbnc.

* 30 folded branches
xlpu   pcas   vbp   vdd  vdd  sg13_hv_pmos w=180u l=2u ng=30 as=36p   ad=34.2p ps=204u  pd=191.4u
xlpcu  nmir   vbpc  pcas vdd  sg13_hv_pmos w=180u l=1u ng=30 as=36p   ad=34.2p ps=204u  pd=191.4u
xlncu  nmir   vbnc  ncas 0    sg13_hv_nmos w=60u  l=1u ng=30 as=12p   ad=11.4p ps=76u   pd=71.4u
xlnu   ncas   nmir  0    0    sg13_hv_nmos w=60u  l=2u ng=30 as=12p   ad=11.4p ps=76u   pd=71.4u

* 10 PU and 10 NU, each into a resistor that drops 0.5 V at Iu
xlpu10 pload  vbp   vdd  vdd  sg13_hv_pmos w=60u  l=2u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
rlpu10 pload  0     10k
xlnu10 nload  vbn   0    0    sg13_hv_nmos w=20u  l=2u ng=10 as=4.4p  ad=3.8p  ps=28.4u pd=23.8u
rlnu10 vdd    nload 10k

* the injector current is the one that leaves pcore through MN7
.save v(vdd) v(vbp) v(vbpc) v(vbn) v(vbnc)
.save @n.xdut.xmn7.nsg13_hv_nmos[ids] @n.xdut.xmn1.nsg13_hv_nmos[ids]

.control
tran 1n 25u 0 5n
let i_inj  = abs(@n.xdut.xmn7.nsg13_hv_nmos[ids])
let i_core = @n.xdut.xmn1.nsg13_hv_nmos[ids]

* ================================================================ final state
meas tran vdd_v    avg v(vdd)  from=24u to=25u
meas tran vbp_v    avg v(vbp)  from=24u to=25u
meas tran vbpc_v   avg v(vbpc) from=24u to=25u
meas tran vbn_v    avg v(vbn)  from=24u to=25u
meas tran vbnc_v   avg v(vbnc) from=24u to=25u
meas tran inj_end  avg i_inj   from=24u to=25u
meas tran core_end avg i_core  from=24u to=25u

* ================================================================ settling
* Unsettled is any of: an output outside 2% of its final value (vbp and
* vbpc as their distance from vdd), the injector at 1% or more of the
* current of one core branch (MN1), or that branch below 0.25 uA. The last
* condition catches a core that never starts, whose levels sit at the rails.
let vsg_p  = vdd_v - vbp_v
let vsg_pc = vdd_v - vbpc_v
let out_p  = abs(v(vdd) - v(vbp)  - vsg_p)  gt 0.02 * vsg_p
let out_pc = abs(v(vdd) - v(vbpc) - vsg_pc) gt 0.02 * vsg_pc
let out_n  = abs(v(vbn)  - vbn_v)  gt 0.02 * vbn_v
let out_nc = abs(v(vbnc) - vbnc_v) gt 0.02 * vbnc_v
let firing = i_inj ge 0.01 * i_core
let dead   = i_core lt 0.25u
let unsettled = (out_p + out_pc + out_n + out_nc + firing + dead) gt 0
let t_last = vecmax(time * unsettled)

* ================================================================ figures
* t_start_us counts from the end of the ramp and reads 0 when the bias is
* already settled there, t_ramp_us from its start. A start-up still
* unsettled at the end of the run reads the whole 15 us after the ramp,
* which fails the row instead of leaving it unmeasured.
let i_inj_final_na = inj_end * 1e9
let i_core_ua      = core_end * 1e6
echo "i_inj_final_na = $&i_inj_final_na"
echo "i_core_ua = $&i_core_ua"
if t_last ge 24.5u
  echo "startup: bias not settled or injector still on at the end of the run"
  let unsettled = 1
  let t_last = 25u
else
  let unsettled = 0
end
let t_ramp_us  = t_last * 1e6
let t_start_us = (t_last - 10u) * 1e6
if t_start_us lt 0
  let t_start_us = 0
end
echo "unsettled = $&unsettled"
echo "t_ramp_us = $&t_ramp_us"
echo "t_start_us = $&t_start_us"
.endc

.end
