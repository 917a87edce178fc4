* ---------------------------------------------------------------------------
* jerra_bias.spice   weak-inversion beta-multiplier bias with start-up
* ---------------------------------------------------------------------------

.subckt jerra_bias vdd vss pdx pdx_b vbp vbpc vbn vbnc

* ================================================================ core
* Each side carries about Iu/2, so the PMOS are half a PU at the PU density.

* 20u/1u at 2.7 uA, gm/ID 21, weak inversion, so I = UT ln K / R. MN1 and
* MN2 are drawn as one array of 5u/1u units, four and 32.
xmn1  ncore ncore  vss    vss sg13_hv_nmos w=20u  l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u
* K = 8, eight times the fingers of MN1, gm/ID 28
xmn2  ncasc ncore  ndegen vss sg13_hv_nmos w=160u l=1u ng=32 as=31.9p  ad=30.4p  ps=182.8u pd=172.2u
* 23.8 kOhm of rppd, sets Iu = 5 uA at tt and 27 C
xr1   ndegen vss   vss        rppd         w=1u   l=92.5u b=0
* Matched cascodes hold the drain of MN2 at that of MN1. Without them the
* DIBL of MN2 moved Iu by 8% from 2.7 V to 3.6 V.
* gm/ID 19, ntop at 1.4 V leaves MP2 1.2 V at 2.7 V
xmn1c ntop  ntop   ncore  vss sg13_hv_nmos w=10u  l=1u ng=2  as=3.4p   ad=1.9p   ps=21.36u pd=10.76u
xmn2c pcore ntop   ncasc  vss sg13_hv_nmos w=10u  l=1u ng=2  as=3.4p   ad=1.9p   ps=21.36u pd=10.76u
* half a PU, gm/ID 5.5, and the 3u/2u unit of every PMOS mirror below
xmp1  pcore pcore  vdd    vdd sg13_hv_pmos w=3u   l=2u       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xmp2  ntop  pcore  vdd    vdd sg13_hv_pmos w=3u   l=2u       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* ================================================================ vbn, vbnc
* PU, twice MP1, so Iu, drawn as two units
xmp3  vbnc  pcore  vdd    vdd sg13_hv_pmos w=6u   l=2u       as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
* 5.2 uA x 70 kOhm = 0.37 V, puts the NCU source at 0.37 V
xr3   vbnc  vbn    vss        rhigh        w=0.5u l=21.5u b=0
* NU diode, gm/ID 6
xmn3  vbn   vbn    vss    vss sg13_hv_nmos w=2u   l=2u       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ================================================================ vbp, vbpc
* Three PU at 3 Iu settle the 40 PU gates on vbp three times faster than
* one diode would. R3 and R4 are rhigh, whose negative TC takes out most
* of the PTAT rise of Iu and holds both cascode nodes inside their windows
* from -40 C to 85 C.

* three PU at 3 Iu, gm/ID 5.6, drawn as six 3u/2u units
xmp4  vbp   vbp    vdd    vdd sg13_hv_pmos w=18u  l=2u ng=3  as=4.32p  ad=4.32p  ps=25.44u pd=25.44u
* 15 uA x 32 kOhm = 0.49 V, puts the PU drain at VDD-0.43 V
xr4   vbp   vbpc   vss        rhigh        w=0.5u l=9.9u b=0
* three NCU, hold the sinks at the VDS of the NU loads, drawn as 2u/1u units
xmn4c vbpc  vbnc   nsink  vss sg13_hv_nmos w=6u   l=1u ng=3  as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u
* three NU, 3 Iu from vbn, drawn as 2u/2u units like MN3 and MN5
xmn4  nsink vbn    vss    vss sg13_hv_nmos w=6u   l=2u ng=3  as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u

* ================================================================ start-up
* A copy of the bias current pulls sense low against a weak pull-up, and
* sense gates the injector, so the injector is on at zero current and off
* once the bias runs.

* 0.3u/100u, 0.24 uA, a fortieth of what MN5 can sink
xmp5  sense vss    vdd    vdd sg13_hv_pmos w=0.3u l=100u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
* two NU, 10 uA when the bias runs
xmn5  sense vbn    vss    vss sg13_hv_nmos w=4u   l=2u       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* A few uA. A stronger injector overshoots vbn and vbpc and wakes slower.
xmn6  inject sense vss    vss sg13_hv_nmos w=0.3u l=5u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u
* series switch, open in power-down
xmn7  pcore pdx_b  inject vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ================================================================ power-down
* sense is held high in power-down, so that the injector fires as soon as
* MN7 closes. MP5 alone would take microseconds to raise it.

* small switches, no current flows in them when the bias runs
xmp8  pcore pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp9  vbp   pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp10 vbpc  pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp11 sense pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn8  ncore pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn9  ntop  pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn10 vbn   pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn11 vbnc  pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends jerra_bias
