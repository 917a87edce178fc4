* flat macro for the model bench's netlist tests
.subckt jerra vdd vss inp inn out pd
X0 fn1 inn xin_tailp vdd sg13_hv_pmos w=10u l=0.5u
X1 xin_tailp inp fn2 vdd sg13_hv_pmos w=10u
+ l=0.5u
X2 fp2 inp xin_tailn vss sg13_hv_nmos w=10u l=1u
X3 fp1 xin_ret vdd vdd sg13_hv_pmos w=5u l=1u
X4 fp1 vbp vdd vdd sg13_hv_pmos w=6u l=2u
X5 fn1 xsum_nb vss vss sg13_hv_nmos w=2u l=2u
X6 vss xsum_nb fn2 vss sg13_hv_nmos w=2u l=2u
X7 xsum_nb vbnc fn1 vss sg13_hv_nmos w=4u l=1u
X8 out gp vdd vdd sg13_hv_pmos w=7u l=0.4u
X9 xbias_ncore xbias_ncore vss vss sg13_hv_nmos w=5e-06 l=1e-06
X10 xout_cp1 out cap_cmim w=32.7u l=32.7u
X11 gp xout_cp1 vss rppd w=2u l=8u b=0
X12 out xout_cn1 cap_cmim w=32.7u l=32.7u
X13 xout_cn1 gn vss rppd w=2u l=8u b=0
X14 vbnc vbn vss rhigh w=0.5u l=21.5u b=0
Cw0 fn1 fn2 8.6776e-16
Cw1 fn2 vss 30f
Cw2 xsum_nb vss 15f
Cw3 xout_cp1 vss 10f
Cw4 vdd xout_cn1 5f
Cw5 gp vss 100f
Cw6 xout_cp1 xout_cn1 1f
Rfloat0 xbias_net1 0 1e15
.ends jerra
