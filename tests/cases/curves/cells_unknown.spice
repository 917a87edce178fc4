* The cells of bench curve_noise
* jerra_output
.subckt jerra_output vdd vss gp gn out
xmpo out gp vdd vdd sg13_hv_pmos w=245u l=0.4u ng=35
.ends jerra_output
