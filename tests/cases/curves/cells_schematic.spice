* The cells of bench curve_noise
* jerra
.subckt jerra vdd vss inp inn out pd
xout vdd vss gp gn out jerra_output
.ends jerra
