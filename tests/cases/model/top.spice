* top cell for the model bench's netlist tests
.subckt amp vdd vss inp inn
xin   vdd vss inp inn vbp fp1 fp2 fn1 fn2        cin
xsum  vdd vss fp1 fp2 fn1 fn2 vbp vbnc           csum
.ends amp
