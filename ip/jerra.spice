* ---------------------------------------------------------------------------
* jerra.spice   Jerra rail-to-rail op amp, top level
* ---------------------------------------------------------------------------

.subckt jerra vdd vss inp inn out pd

xpd    vdd vss pd pdx pdx_b                                 jerra_powerdown
xbias  vdd vss pdx pdx_b vbp vbpc vbn vbnc                  jerra_bias
xin    vdd vss inp inn vbp vbn pdx pdx_b fp1 fp2 fn1 fn2    jerra_input
xsum   vdd vss fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1 jerra_summing
xout   vdd vss gp gn gp gn out pdx pdx_b pd1 nd1            jerra_output

* wire loads, estimated
cw1 vbp   vss 20f
cw2 vbpc  vss 20f
cw3 vbn   vss 20f
cw4 vbnc  vss 20f
cw5 pdx   vss 30f
cw6 pdx_b vss 30f
cw7 pd1   vss 10f
cw8 nd1   vss 10f

.ends jerra
