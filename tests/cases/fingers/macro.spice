* the leaf as xbias in a flat macro, beside another block's mirror on the
* same kind of fingers
.subckt macro vdd vss bias a
X0 xbias_out bias vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X1 a bias vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X2 vss bias xbias_out vss sg13_hv_nmos ad=2p pd=5u as=1p ps=4u w=2u l=2u pre_layout=0
X3 bias bias vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=2u pre_layout=0
X5 a bias vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X6 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=2u pre_layout=0
C0 xbias_out vss 2f
.ends macro
