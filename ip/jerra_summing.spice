* ---------------------------------------------------------------------------
* jerra_summing.spice   folded-cascode summing stage, class-AB control
* ---------------------------------------------------------------------------

.subckt jerra_summing vdd vss fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1

* top current sources
xmp3   fp1   vbp    vdd   vdd sg13_hv_pmos w=72u  l=2u   ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u  $ 12 PU units, 60 uA
xmp4   fp2   vbp    vdd   vdd sg13_hv_pmos w=72u  l=2u   ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u

* pmos cascodes
xmp5   na    vbpc   fp1   vdd sg13_hv_pmos w=72u  l=1u   ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u  $ 12 PCU units
xmp6   gp    vbpc   fp2   vdd sg13_hv_pmos w=72u  l=1u   ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u

* floating current source, mirror side
* Same devices and gates as the class-AB pair, so both branches see the
* same floating element.
xmpf   nb    vbpab  na    vdd sg13_hv_pmos w=36u  l=1u   ng=6  as=8.64p ad=6.84p ps=50.88u pd=38.28u
xmnf   na    vbnab  nb    vss sg13_hv_nmos w=12u  l=1u   ng=3  as=2.88p ad=2.88p ps=17.44u pd=17.44u

* class-AB control, output side
xmpc   gn    vbpab  gp    vdd sg13_hv_pmos w=36u  l=1u   ng=6  as=8.64p ad=6.84p ps=50.88u pd=38.28u  $ 30 uA, 0.83 uA/um
xmnc   gp    vbnab  gn    vss sg13_hv_nmos w=12u  l=1u   ng=3  as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ 30 uA, 2.5 uA/um, 4 um fingers so MND2 is one unit

* nmos cascodes
xmn7   nb    vbnc   fn1   vss sg13_hv_nmos w=24u  l=1u   ng=6  as=5.76p ad=4.56p ps=34.88u pd=26.28u  $ 12 NCU units
xmn8   gn    vbnc   fn2   vss sg13_hv_nmos w=24u  l=1u   ng=6  as=5.76p ad=4.56p ps=34.88u pd=26.28u

* bottom mirror, gate from the mirror-side cascode drain
xmn5   fn1   nb     vss   vss sg13_hv_nmos w=34u  l=2u   ng=17 as=6.76p ad=6.76p ps=42.76u pd=42.76u  $ 17 NU units, up to 85 uA
xmn6   fn2   nb     vss   vss sg13_hv_nmos w=34u  l=2u   ng=17 as=6.76p ad=6.76p ps=42.76u pd=42.76u

* class-AB bias, nmos stack
xmpab  vbnab vbp    sab   vdd sg13_hv_pmos w=9.5u l=2u   ng=2  as=3.23p ad=1.81p ps=20.46u pd=10.3u  $ 7.9 uA, sets the output pair near 240 uA at tt
xmpabs sab   pdx    vdd   vdd sg13_hv_pmos w=4u   l=0.5u ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ power-down switch
xmnd2  vbnab vbnab  nd1   vss sg13_hv_nmos w=4u   l=1u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ MNC replica at a third of its current, over the MNO replica

* class-AB bias, pmos stack
xmnab  vbpab vbn    snab  vss sg13_hv_nmos w=3.2u l=2u   ng=2  as=1.09p ad=0.61p ps=7.76u pd=3.96u  $ 8 uA, as MPAB
xmnabs snab  pdx_b  vss   vss sg13_hv_nmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ power-down switch
xmpd2  vbpab vbpab  pd1   vdd sg13_hv_pmos w=12u  l=1u   ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ MPC replica at a third of its current, under the MPO replica

* power-down clamps of the floating gates
xmnpd  vbnab pdx    vss   vss sg13_hv_nmos w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmppd  vbpab pdx_b  vdd   vdd sg13_hv_pmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends jerra_summing
