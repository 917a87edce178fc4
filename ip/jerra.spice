* ---------------------------------------------------------------------------
* jerra.spice   Jerra rail-to-rail op amp, top level
* ---------------------------------------------------------------------------

* leaves, which LVS of the drawn macro compares
.include jerra_powerdown.spice
.include jerra_bias.spice
.include jerra_channel_bias.spice
.include jerra_input.spice
.include jerra_summing.spice
.include jerra_output.spice

.subckt jerra vdd vss inp inn out pd

xpd    vdd vss pd pdx pdx_b                                 jerra_powerdown
xbias  vdd vss pdx pdx_b pcore                              jerra_bias
xcbias vdd vss pdx pdx_b pcore vbp vbpc vbn vbnc            jerra_channel_bias
xin    vdd vss inp inn vbp vbn pdx pdx_b fp1 fp2 fn1 fn2    jerra_input
xsum   vdd vss fp1 fp2 fn1 fn2 vbp vbpc vbn vbnc pdx pdx_b gp gn pd1 nd1 jerra_summing
xout   vdd vss gp gn gp gn out pdx pdx_b pd1 nd1            jerra_output

.ends jerra
