* ---------------------------------------------------------------------------
* jerra_input.spice   complementary input pairs with tail steering
* ---------------------------------------------------------------------------

.subckt jerra_input vdd vss inp inn vbp vbn pdx pdx_b fp1 fp2 fn1 fn2

* tail and steering, all in the vdd well
xmpt   tailp vbp    vdd   vdd sg13_hv_pmos w=60u  l=2u   ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u  $ 10 PU units, 50 uA, L=2u for output resistance
xmps   steer vsteer tailp vdd sg13_hv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u  $ as one pair half, so the handover centres near vsteer

* pmos pair
xmp1   fn1   inn    tailp vdd sg13_hv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u  $ gm/ID 20 at 25 uA, 120 um2 for 0.4 mV sigma VT
xmp2   fn2   inp    tailp vdd sg13_hv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* steering mirror
xmn3   steer steer  vss   vss sg13_hv_nmos w=80u  l=2u   ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  $ gm/ID 11 at 50 uA, VDS,sat 0.18 V under the nmos pair
xmn4   tailn steer  vss   vss sg13_hv_nmos w=80u  l=2u   ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  $ 1:1, the nmos side's fp nodes are the slower ones

* nmos pair
xmn1   fp1   inn    tailn vss sg13_hv_nmos w=120u l=1u   ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  $ gm/ID 20 at 25 uA, 120 um2 for 0.6 mV sigma VT
xmn2   fp2   inp    tailn vss sg13_hv_nmos w=120u l=1u   ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* steered-current return to the top folding nodes
* Half the steered tail is fed back into fp1 and fp2, so the summing branches
* keep their current when the nmos pair draws from the top folding nodes.
* The reference branch runs at an eighth of the tail and MPR1 and MPR2 copy
* it four times each, which saves 7/8 of the tail where the nmos pair works.
xmn4c  ret   steer  vss   vss sg13_hv_nmos w=10u  l=2u   ng=2  as=2.7p ad=1.5p ps=13.08u pd=6.54u  $ an eighth of the tail
xmpd   ret   ret    vdd   vdd sg13_hv_pmos w=5u   l=1u   ng=1  as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ one unit, 1.25 uA/um as MPR1 and MPR2
xmpr1  fp1   ret    vdd   vdd sg13_hv_pmos w=20u  l=1u   ng=4  as=4.6p ad=4.6p ps=26.84u pd=26.84u  $ four units, half the tail each
xmpr2  fp2   ret    vdd   vdd sg13_hv_pmos w=20u  l=1u   ng=4  as=4.6p ad=4.6p ps=26.84u pd=26.84u

* vsteer reference
* A strongly inverted pmos diode in the vdd well sits about 1.3 V below vdd,
* tracking the supply, the pmos threshold and its body effect.
xmpv   vsteer vsteer vdd  vdd sg13_hv_pmos w=3.5u l=4u   ng=1  as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ VSG 1.3 V at 5 uA, handover near VDD-1.3 V
xmnv   vsteer vbn   sv    vss sg13_hv_nmos w=2u   l=2u   ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one NU unit, 5 uA
xmnvs  sv    pdx_b  vss   vss sg13_hv_nmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ opens the branch in power-down

* steering node discharge in power-down
xmnsd  steer pdx    vss   vss sg13_hv_nmos w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends jerra_input
