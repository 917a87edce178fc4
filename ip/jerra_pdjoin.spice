* ---------------------------------------------------------------------------
* jerra_pdjoin.spice   power-down join of two channels for the bias core
* ---------------------------------------------------------------------------

.subckt jerra_pdjoin vdd vss pdxa pdxb pdx pdx_b

* ================================================================ nand
* run stays high while either channel runs.

xmp1 run   pdxa  vdd   vdd sg13_hv_pmos w=2u   l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ jerra_powerdown's unit, either input alone lifts run at once
xmp2 run   pdxb  vdd   vdd sg13_hv_pmos w=2u   l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ as MP1
xmn1 run   pdxa  stack vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ jerra_powerdown's unit, the series pair only starts the slow sleep edge
xmn2 stack pdxb  vss   vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ as MN1

* ================================================================ sleep delay
* slow charges only through MP3 and is emptied at once by MN3. A low pulse
* of run a few ns long, from a swap of the two channels, lifts slow by about
* a tenth of a volt, far below the threshold of MP4 and MN4.

xmp3 slow  run   vdd   vdd sg13_hv_pmos w=0.3u l=7u   as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ starved, holds the sleep delay above 20 ns at ff, 3.6 V and -40 C
xmn3 slow  run   vss   vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ jerra_powerdown's unit, empties slow within a nanosecond on a wake
xmc  vdd   slow  vdd   vdd sg13_hv_pmos w=5u   l=4u   as=1.7p   ad=1.7p   ps=10.68u pd=10.68u $ about 90 fF, inverted until slow comes within VT of vdd

* ================================================================ outputs
xmp4 pdx_b slow  vdd   vdd sg13_hv_pmos w=2u   l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ jerra_powerdown's unit, the core's switch gates and MP5, MN5 are a few fF
xmn4 pdx_b slow  vss   vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ as MP4
xmp5 pdx   pdx_b vdd   vdd sg13_hv_pmos w=2u   l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ jerra_powerdown's unit, the core's switch gates are a few fF
xmn5 pdx   pdx_b vss   vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ as MP5

.ends jerra_pdjoin
