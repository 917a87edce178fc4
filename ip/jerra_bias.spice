* ---------------------------------------------------------------------------
* jerra_bias.spice   weak-inversion beta-multiplier core with start-up
* ---------------------------------------------------------------------------

.subckt jerra_bias vdd vss pdx pdx_b pcore

* ================================================================ core
* Each side carries about Iu/2, so the PMOS are half a PU at the PU density.
* pcore leaves the block, and every channel takes its own copy of Iu from it.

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
* half a PU, gm/ID 5.5, and the 3u/2u unit of every PMOS mirror of a channel
xmp1  pcore pcore  vdd    vdd sg13_hv_pmos w=3u   l=2u       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xmp2  ntop  pcore  vdd    vdd sg13_hv_pmos w=3u   l=2u       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* ================================================================ start-up
* A copy of the core current pulls sense low against a weak pull-up, and
* sense gates the injector, so the injector is on at zero current and off
* once the core runs.

* 0.3u/100u, 0.24 uA
xmp5  sense vss    vdd    vdd sg13_hv_pmos w=0.3u l=100u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
* Two core units on ncore, Iu/4 when the core runs, four times the pull-up
* at ss_cold. Its gate is the core's own, since vbn now lives in a channel.
xmn5  sense ncore  vss    vss sg13_hv_nmos w=10u  l=1u ng=2  as=3.4p   ad=1.9p   ps=21.36u pd=10.76u
* A few uA. A stronger injector overshoots the core and wakes slower.
xmn6  inject sense vss    vss sg13_hv_nmos w=0.3u l=5u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u
* series switch, open in power-down
xmn7  pcore pdx_b  inject vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ================================================================ power-down
* sense is held high in power-down, so that the injector fires as soon as
* MN7 closes. MP5 alone would take microseconds to raise it.

* small switches, no current flows in them when the core runs
xmp8  pcore pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp11 sense pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn8  ncore pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn9  ntop  pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends jerra_bias
