* probe.py test cells
.subckt mirror vdd vss d g s
X1 d g s vss sg13_hv_nmos w=5u l=2u
X2 s g d vss sg13_hv_nmos w=5u l=2u $ drawn with drain and source swapped
X3 d other s vss sg13_hv_nmos w=5u l=2u
X4 d g vss vss sg13_hv_nmos
+ w=5u l=2u
C1 d vss 1f
R1 d g vss rppd w=1u l=2u
.ends mirror

.subckt swapped_first vdd vss d g s
X7 s g d vss sg13_hv_nmos w=5u l=2u
X8 d g s vss sg13_hv_nmos w=5u l=2u
.ends swapped_first
