* a leaf of two mirror fingers, a diode and a dummy, as Magic extracts it
.subckt leaf vdd vss bias
X0 out bias vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X1 vss bias out vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X2 bias bias vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=2u pre_layout=0
.ends leaf
