* ---------------------------------------------------------------------------
* jerra_channel_bias.spice   one channel's bias lines from the core current
* ---------------------------------------------------------------------------

.subckt jerra_channel_bias vdd vss pdx pdx_b pcore vbp vbpc vbn vbnc

* ================================================================ vbn, vbnc
* The copy is switched in its drain. A switch in its source would take its
* drop off the gate-source voltage and lower the channel's currents.
* Between triode at zero current and saturation the copy's gate charge moves
* by about 0.43 fC per um2 of gate. That charge lands on pcore, which the
* other channel shares, so the copy is small and its switch turns over about
* half a microsecond on a current ramp from the core.

* PU, the size of MP1 of the core, so Iu/2
xmp3  ncopy pcore  vdd    vdd sg13_hv_pmos w=3u   l=2u       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
* weak drain switch, its current grows over about 1 V of its gate ramp
xmp3s vbnc  ramp   ncopy  vdd sg13_hv_pmos w=1u   l=5u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 2.6 uA x 140 kOhm = 0.37 V, puts the NCU source at 0.37 V, two segments
xr3a  vbnc  nr3    vss        rhigh        w=0.5u l=21.5u b=0
xr3b  nr3   vbn    vss        rhigh        w=0.5u l=21.5u b=0
* NU diode at Iu/2, two NU units in series
xmn3  vbn   vbn    nstack vss sg13_hv_nmos w=2u   l=2u       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmn3b nstack vbn   vss    vss sg13_hv_nmos w=2u   l=2u       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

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
* three NU, 3 Iu from vbn, drawn as 2u/2u units like MN3
xmn4  nsink vbn    vss    vss sg13_hv_nmos w=6u   l=2u ng=3  as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u

* ================================================================ switch ramp
* A reference of about 0.2 uA runs whenever the core does. Its devices never
* change state with the channel, so they put no charge on pcore. Four times
* its current pulls the ramp down at a wake. The ramp parks one threshold
* below vdd, where the matched MP3S just stops, so a wake starts at once.

* 1/12 of MP1, about 0.2 uA
xmpr  nref  pcore  vdd    vdd sg13_hv_pmos w=0.5u l=4u       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmnr  nref  nref   vss    vss sg13_hv_nmos w=1u   l=2u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* four units of MNR, about 0.8 uA into the ramp at a wake
xmnm  ramp  nref   nramp  vss sg13_hv_nmos w=4u   l=2u ng=4  as=0.96p  ad=0.96p  ps=7.84u  pd=7.84u
xmns  nramp pdx_b  vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* park diode, matched to MP3S
xmpk  npark npark  vdd    vdd sg13_hv_pmos w=1u   l=5u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* weak pull-up for the sleep edge, about 1 uA
xmpl  ramp  pdx_b  npark  vdd sg13_hv_pmos w=0.3u l=20u      as=0.102p ad=0.102p ps=1.28u  pd=1.28u
* 0.38 pF, 0.8 uA into it is about 2 V/us at the wake
xcr   ramp  vdd    cap_cmim w=16u l=16u

* ================================================================ power-down
* Every line parks at its rail, so every current of the channel stops while
* the core runs on. No current flows in the switches when the channel runs.

xmp9  vbp   pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp10 vbpc  pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn10 vbn   pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn11 vbnc  pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends jerra_channel_bias
