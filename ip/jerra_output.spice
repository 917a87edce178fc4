* ---------------------------------------------------------------------------
* jerra_output.spice   class-AB output and Miller compensation
* ---------------------------------------------------------------------------

.subckt jerra_output vdd vss gp gn cp cn out pdx pdx_b pd1 nd1

* output pair
* Both are drawn as 35 single-finger units, so every finger has its own
* source and drain, as the replica has.
xmpo   out   gp     vdd   vdd sg13_hv_pmos w=245u l=0.4u ng=35 as=83.3p ad=83.3p ps=513.8u pd=513.8u  $ 350 uA at gm/ID 10, 35 times the replica
xmno   out   gn     vss   vss sg13_hv_nmos w=70u  l=0.45u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u  $ 350 uA at gm/ID 10, 35 times the replica

* class-AB replicas, diodes fed by the stacks in jerra_summing
* Each is one finger of the array it copies, so the 1/35 ratio holds
* against gradients across the output pair.
xmpd1  pd1   pd1    vdd   vdd sg13_hv_pmos w=7u   l=0.4u  ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  $ MPO replica, 1/35
xmnd1  nd1   nd1    vss   vss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ MNO replica, 1/35

* Miller compensation with zero resistors
* The zero sits near the output pole, so the loop keeps its gain at the
* crossover when the output pair is squeezed 0.1 V from a rail.
xcc1   cp1   out    cap_cmim w=30.6u l=30.6u                     $ 1.4 pF at 1.5 fF/um2
xrz1   cp    cp1    vss rppd w=1.5u l=15.5u                      $ 2.7 kOhm, zero in the left half-plane near 50 MHz
xcc2   cn1   out    cap_cmim w=30.6u l=30.6u
xrz2   cn    cn1    vss rppd w=1.5u l=15.5u

* power-down clamps
xmpcl  gp    pdx_b  vdd   vdd sg13_hv_pmos w=4u   l=0.5u ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ gp to vdd
xmncl  gn    pdx    vss   vss sg13_hv_nmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ gn to vss

.ends jerra_output
