* fingers.py test netlist, as Magic writes it
.subckt mirror vdd vss d g s
X0 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=2u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=3p pd=12u as=1p ps=4u w=5u l=2u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X3 d g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X4 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=0.5n ps=1m w=3u l=2u pre_layout=0
X5 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=0 ps=0 w=3u l=2u pre_layout=0
X6 d vss s rppd l=8u w=2u b=0
Cw0 d s 1.5e-15
.ends mirror
