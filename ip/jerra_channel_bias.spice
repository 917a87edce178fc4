* ---------------------------------------------------------------------------
* jerra_channel_bias.spice   one channel's bias lines from the core current
* ---------------------------------------------------------------------------

.subckt jerra_channel_bias vdd vss pdx pdx_b pcore vbp vbpc vbn vbnc

* ================================================================ vbn, vbnc
* The copy is switched in its drain. A switch in its source would take its
* drop off the gate-source voltage and lower the channel's currents.

* PU, twice MP1 of the core, so Iu, drawn as two units
xmp3  ncopy pcore  vdd    vdd sg13_hv_pmos w=6u   l=2u       as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
* drain switch, 1u/0.5u drops under 10 mV at Iu
xmp3s vbnc  pdx    ncopy  vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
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
* three NU, 3 Iu from vbn, drawn as 2u/2u units like MN3
xmn4  nsink vbn    vss    vss sg13_hv_nmos w=6u   l=2u ng=3  as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u

* ================================================================ power-down
* Every line parks at its rail, so every current of the channel stops while
* the core runs on. No current flows in the switches when the channel runs.

xmp9  vbp   pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp10 vbpc  pdx_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn10 vbn   pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn11 vbnc  pdx    vss    vss sg13_hv_nmos w=1u   l=0.5u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends jerra_channel_bias
