* The cells of bench curve_noise
* jerra
.subckt jerra_input vdd vss inp inn vbp fn1 fn2
xmpt  tailp vbp  vdd   vdd sg13_hv_pmos w=60u  l=2u   ng=10
xmp1  fn1   inn  tailp vdd sg13_hv_pmos w=240u l=0.5u ng=24
xmp2  fn2   inp  tailp vdd sg13_hv_pmos w=240u l=0.5u ng=24
.ends jerra_input

.subckt jerra_summing vdd vss fn1 fn2
xmn5  fn1   nb   vss   vss sg13_hv_nmos w=34u  l=2u   ng=17
xmn6  fn2   nb   vss   vss sg13_hv_nmos w=34u  l=2u   ng=17
xr1   nb    fn1  vss       rppd         w=1u   l=10u  b=0
.ends jerra_summing

.subckt jerra vdd vss inp inn out pd
xin   vdd vss inp inn vbp fn1 fn2 jerra_input
xsum  vdd vss fn1 fn2             jerra_summing
.ends jerra
