* probe.py flat macro case
.subckt jerra vdd vss inp inn out pd
X0 xbias_ncore xbias_ncore vss vss sg13_hv_nmos w=5u l=1u
X1 vss xbias_ncore xbias_ncore vss sg13_hv_nmos w=5u l=1u $ drawn with drain and source swapped
X2 xbias_ncasc xbias_ncore xbias_ndegen vss sg13_hv_nmos w=5u l=1u
X3 xbias_pcore pdx_b xbias_inject vss sg13_hv_nmos w=1u l=0.5u
X4 xbias_pcore pdx_b vdd vdd sg13_hv_pmos w=1u l=0.5u
X5 out gp vdd vdd sg13_hv_pmos w=7u l=0.4u
X6 vdd gp out vdd sg13_hv_pmos w=7u l=0.4u
X7 out gn vss vss sg13_hv_nmos w=2u l=0.45u
X8 gp pdx_b vdd vdd sg13_hv_pmos w=4u l=0.5u
X9 gp xout_cp1 vss rppd w=2u l=8u b=0
Cw0 xbias_pcore vss 1f
.ends jerra
