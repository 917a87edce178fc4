* jerra supply and common-mode rejection curves
* ---------------------------------------------------------------------------
* psrr.sp   follower rejection of vdd, vss and common mode
* ---------------------------------------------------------------------------
.include ip/jerra.spice

* supplies and load
* The ac sources sit in series with the macro's own vdd and vss pins. The
* load, the mid-supply reference, the input and pd return to the bench
* ground, so no injected signal reaches out except through the macro.
vdd   vdc  0    {vdd}
vsup  vdd  vdc  dc 0 ac 0
vsub  vss  0    dc 0 ac 0
vmid  mid  0    {vdd/2}
vpd   pdin 0    0
rpd   pdin pd   100
cload out  0    10p
rload out  mid  10k

* follower with a common-mode source on each input
* CMRR comes from the follower with two equal ac sources, one at inp and
* one in series between out and inn, so both inputs move together while
* the loop holds the operating point. out/vcm is then Acm/(1+Ad) and the
* follower's gain is Ad/(1+Ad), so their ratio is the open-loop Ad/Acm,
* as the supply gains' ratios are Ad/Avdd and Ad/Avss.
vcm   cm   0    dc {vdd/2} ac 0
rinp  cm   inp  1k
vcmn  inn  out  dc 0 ac 0

xdut  vdd vss inp inn out pd jerra

.control
set wr_singlescale
set wr_vecnames
save v(out) v(inp) v(vdc)

* ================================================================ sweeps
* Four ac runs at each common mode, one source on in each: the input,
* vdd, vss, then both common-mode sources.
op
let vhigh = v(vdc) - 0.3
set vhigh = "$&vhigh"
set level = 0

repeat 2
  op
  let follow_error_mv = 1e3*(v(out) - v(inp))
  if $level = 0
    echo "follow_error_mv = $&follow_error_mv"
  else
    echo "follow_error_high_mv = $&follow_error_mv"
  end

  alter @vcm[acmag] = 1
  ac dec 20 1m 10meg
  set input_run = $curplot
  alter @vcm[acmag] = 0

  alter @vsup[acmag] = 1
  ac dec 20 1m 10meg
  set vdd_run = $curplot
  alter @vsup[acmag] = 0

  alter @vsub[acmag] = 1
  ac dec 20 1m 10meg
  set vss_run = $curplot
  alter @vsub[acmag] = 0

  alter @vcm[acmag] = 1
  alter @vcmn[acmag] = 1
  ac dec 20 1m 10meg
  set cm_run = $curplot
  alter @vcm[acmag] = 0
  alter @vcmn[acmag] = 0

  if $level = 0
    set mid_input = $input_run
    set mid_vdd = $vdd_run
    set mid_vss = $vss_run
    set mid_cm = $cm_run
    alter vcm dc = $vhigh
    set level = 1
  end
end

* ================================================================ record
let psrr_vdd_db      = db({$mid_input}.v(out)/{$mid_vdd}.v(out))
let psrr_vss_db      = db({$mid_input}.v(out)/{$mid_vss}.v(out))
let cmrr_db          = db({$mid_input}.v(out)/{$mid_cm}.v(out))
let psrr_vdd_high_db = db({$input_run}.v(out)/{$vdd_run}.v(out))
let psrr_vss_high_db = db({$input_run}.v(out)/{$vss_run}.v(out))
let cmrr_high_db     = db({$input_run}.v(out)/{$cm_run}.v(out))
wrdata psrr.txt psrr_vdd_db psrr_vss_db cmrr_db psrr_vdd_high_db psrr_vss_high_db cmrr_high_db

* ================================================================ figures
* The sweep starts at 1 mHz, far below every corner of the curves, so that
* point stands for DC. The datasheet draws the curves from 10 Hz.
meas ac psrr_vdd_dc_db        find psrr_vdd_db      at=1m
meas ac psrr_vdd_1k_db        find psrr_vdd_db      at=1k
meas ac psrr_vdd_1meg_db      find psrr_vdd_db      at=1meg
meas ac psrr_vss_dc_db        find psrr_vss_db      at=1m
meas ac psrr_vss_1k_db        find psrr_vss_db      at=1k
meas ac psrr_vss_1meg_db      find psrr_vss_db      at=1meg
meas ac cmrr_dc_db            find cmrr_db          at=1m
meas ac cmrr_1k_db            find cmrr_db          at=1k
meas ac cmrr_1meg_db          find cmrr_db          at=1meg
meas ac psrr_vdd_dc_high_db   find psrr_vdd_high_db at=1m
meas ac psrr_vdd_1meg_high_db find psrr_vdd_high_db at=1meg
meas ac psrr_vss_dc_high_db   find psrr_vss_high_db at=1m
meas ac psrr_vss_1meg_high_db find psrr_vss_high_db at=1meg
meas ac cmrr_dc_high_db       find cmrr_high_db     at=1m
meas ac cmrr_1k_high_db       find cmrr_high_db     at=1k
meas ac cmrr_1meg_high_db     find cmrr_high_db     at=1meg
.endc
.end
