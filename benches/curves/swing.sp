* jerra output swing against load current
* ---------------------------------------------------------------------------
* swing.sp   follower headroom to each rail against load current
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
* vforce holds out at each headroom from a rail, and its current is the
* load that the follower, its input at that rail, delivers there. This is
* the follower's own DC solution under a forced load current, found
* without the loop that defeats ngspice's operating point at the rail.
vdd    vdd  0    {vdd}
vpd    pdin 0    0
rpd    pdin pd   100
cload  out  0    10p
vforce out  0    {vdd}

* follower driven to a rail
vcm    cm   0    {vdd}
rinp   cm   inp  1k

xdut   vdd 0 inp out out pd jerra

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vforce)

* ================================================================ sweeps
* Headroom from 1 mV to 0.3 V in 1 mV steps: sourcing with the input at
* vdd, then sinking with the input at vss. At zero headroom the follower
* is balanced and its current is set by its offset, so that point is left
* out. vforce's current is positive when the follower sources.
op
let vstart  = v(out) - 1m
let vbottom = v(out) - 0.3
set vstart  = "$&vstart"
set vbottom = "$&vbottom"

dc vforce $vstart $vbottom -1m
let source_ma = 1e3*i(vforce)
set source_run = $curplot

alter vcm dc = 0
dc vforce 1m 0.3 1m
let headroom_mv = 1e3*v(out)
let sink_ma     = -1e3*i(vforce)
let source_ma   = {$source_run}.source_ma

* ================================================================ record
* Both sweeps step the headroom alike, so the sinking sweep's scale is the
* headroom of both.
wrdata swing.txt headroom_mv source_ma sink_ma

* ================================================================ figures
meas dc headroom_source_100u_mv find headroom_mv when source_ma=0.1
meas dc headroom_source_1m_mv   find headroom_mv when source_ma=1
meas dc headroom_source_2m_mv   find headroom_mv when source_ma=2
meas dc headroom_sink_100u_mv   find headroom_mv when sink_ma=0.1
meas dc headroom_sink_1m_mv     find headroom_mv when sink_ma=1
meas dc headroom_sink_2m_mv     find headroom_mv when sink_ma=2
.endc
.end
