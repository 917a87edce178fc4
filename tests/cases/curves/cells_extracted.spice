* The cells of bench curve_noise
* jerra, extracted by the project
* jerra
.subckt jerra vdd vss inp inn out pd
X1 out gp vdd vdd sg13_hv_pmos w=7u l=0.4u
.ends jerra
