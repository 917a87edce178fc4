* The cells of bench curve_noise
* jerra, extracted by the project
* jerra
.subckt jerra vdd vss inp inn out pd
X1 fn1 inn xin_tailp vdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u
X2 xin_tailp inn fn1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u
X3 fn2 inp xin_tailp vdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u
X4 fn1 xsum_nb vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X5 vdd vdd vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=0.5u
X6 fn1 xsum_nb vss rppd l=10u w=1u b=0
C0 fn1 vss 1.5f
Rfloat0 net_110_111 0 1e15
.ends jerra
