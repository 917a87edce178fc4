* cells for the model bench's netlist tests
.subckt cin vdd vss inp inn vbp fp1 fp2 fn1 fn2
X1 fn1 inn tailp vdd sg13_hv_pmos w=10u l=0.5u
X2 tailp inp fn2 vdd sg13_hv_pmos w=10u
+ l=0.5u
X3 fp2 inp tailn vss sg13_hv_nmos w=10u l=1u
X4 fp1 ret vdd vdd sg13_hv_pmos w=5u l=1u
Cw0 fn1 fn2 8.6776e-16
.ends cin
.subckt csum vdd vss fp1 fp2 fn1 fn2 vbp vbnc
xmp3   fp1   vbp    vdd   vdd sg13_hv_pmos w=72u  l=2u   ng=12  $ 12 units
xmn5   fn1   nb     vss   vss sg13_hv_nmos w=34u  l=2u   ng=17
xmn7   nb    vbnc   fn1   vss sg13_hv_nmos w=24u  l=1u   ng=6
cw4 fn2   vss 30f
cw6 nb    vss 15f
.ends csum
