Jerra power-down join block bench, two channels swapping beside the shared core
* ---------------------------------------------------------------------------
* pdjoin.sp   core enable through channel swaps, sleep and wake delays
* ---------------------------------------------------------------------------
.include ip/jerra_powerdown.spice
.include ip/jerra_bias.spice
.include ip/jerra_channel_bias.spice
.include ip/jerra_input.spice
.include ip/jerra_summing.spice
.include ip/jerra_output.spice

* ================================================================ supplies
vdd    vdd   0     {vdd}
vmid   mid   0     {vdd/2}

* The join takes vdd and vss through its own ammeters.
vmvdd  vdd   vddj  0
vmvss  vssj  0     0

* ================================================================ power-down
* Both channels run, then b sleeps. Each swap pair starts at 300 ns + k x
* 160 ns, where pda rises and pdb falls, and 80 ns later pda falls and pdb
* rises. pda leads pdb by 2 ns, 1 ns, 0, -1 ns and -2 ns in turn, so that
* both buffered inputs are high together in one swap of every pair, for up
* to about 2.5 ns. Then a sleeps too at 1.1 us, b wakes at 1.5 us and
* sleeps at 1.6 us, and a wakes at 1.8 us. 5 ns edges, 100 Ohm sources.
vpda   pdain 0     pwl(0 0
+                      300n 0     305n {vdd}  380n {vdd}  385n 0
+                      460n 0     465n {vdd}  540n {vdd}  545n 0
+                      620n 0     625n {vdd}  700n {vdd}  705n 0
+                      781n 0     786n {vdd}  861n {vdd}  866n 0
+                      942n 0     947n {vdd} 1022n {vdd} 1027n 0
+                     1100n 0    1105n {vdd} 1800n {vdd} 1805n 0)
vpdb   pdbin 0     pwl(0 0
+                      100n 0     105n {vdd}
+                      302n {vdd} 307n 0      382n 0      387n {vdd}
+                      461n {vdd} 466n 0      541n 0      546n {vdd}
+                      620n {vdd} 625n 0      700n 0      705n {vdd}
+                      780n {vdd} 785n 0      860n 0      865n {vdd}
+                      940n {vdd} 945n 0     1020n 0     1025n {vdd}
+                     1500n {vdd} 1505n 0   1600n 0     1605n {vdd})
rpda   pdain pda   100
rpdb   pdbin pdb   100

* ================================================================ channels
* Two followers at mid-supply with the specified load. Each channel's own
* buffer drives its switches, wired as the top level does.
vcm    cm    0     {vdd/2}
rinpa  cm    inpa  1k
rinpb  cm    inpb  1k
cloada outa  0     10p
cloadb outb  0     10p
rloada outa  mid   10k
rloadb outb  mid   10k

xpda   vdd 0 pda pdxa pdxa_b jerra_powerdown
xcba   vdd 0 pdxa pdxa_b pcore vbpa vbpca vbna vbnca jerra_channel_bias
xina   vdd 0 inpa outa vbpa vbna pdxa pdxa_b fp1a fp2a fn1a fn2a jerra_input
xsuma  vdd 0 fp1a fp2a fn1a fn2a vbpa vbpca vbna vbnca pdxa pdxa_b gpa gna pd1a nd1a jerra_summing
xouta  vdd 0 gpa gna gpa gna outa pdxa pdxa_b pd1a nd1a jerra_output

xpdb   vdd 0 pdb pdxb pdxb_b jerra_powerdown
xcbb   vdd 0 pdxb pdxb_b pcore vbpb vbpcb vbnb vbncb jerra_channel_bias
xinb   vdd 0 inpb outb vbpb vbnb pdxb pdxb_b fp1b fp2b fn1b fn2b jerra_input
xsumb  vdd 0 fp1b fp2b fn1b fn2b vbpb vbpcb vbnb vbncb pdxb pdxb_b gpb gnb pd1b nd1b jerra_summing
xoutb  vdd 0 gpb gnb gpb gnb outb pdxb pdxb_b pd1b nd1b jerra_output

* ================================================================ join and core
xjoin  vddj vssj pdxa pdxb pdx pdx_b jerra_pdjoin
xbias  vdd 0 pdx pdx_b pcore jerra_bias

* top-level wire loads, estimated, pdxa and pdxb with their run to the join
cwa1   vbpa   0    20f
cwa2   vbpca  0    20f
cwa3   vbna   0    20f
cwa4   vbnca  0    20f
cwa5   pdxa   0    50f
cwa6   pdxa_b 0    30f
cwa7   pd1a   0    10f
cwa8   nd1a   0    10f
cwb1   vbpb   0    20f
cwb2   vbpcb  0    20f
cwb3   vbnb   0    20f
cwb4   vbncb  0    20f
cwb5   pdxb   0    50f
cwb6   pdxb_b 0    30f
cwb7   pd1b   0    10f
cwb8   nd1b   0    10f
cw0    pcore  0    40f
cw1    pdx    0    20f
cw2    pdx_b  0    20f

.save v(vdd) v(pda) v(pdb) v(pdxa) v(pdxb) v(pdx) i(vmvdd)

.control
tran 0.1n 1.9u 0 0.1n

* ================================================================ swaps
* The running level is read while both channels run, so a core that
* sleeps with one channel shows the whole supply here.
let half = v(vdd)[0]/2
meas tran pdx_run  avg v(pdx)   from=60n  to=95n
meas tran pdx_high max v(pdx)   from=295n to=1095n
meas tran pdx_low  min v(pdx)   from=295n to=1095n

* ================================================================ sleep and wake
* Sleep runs from the later buffered input, wake from the released pd pin.
* A join that never sleeps or never wakes leaves a time at -1, its measure
* having found nothing, and its figure is not printed.
let t_sleep_a = -1
let t_wake_b  = -1
let t_sleep_b = -1
let t_wake_a  = -1
meas tran t_sleep_a trig v(pdxa) val=$&half rise=1 td=1095n targ v(pdx) val=$&half rise=1 td=1095n
meas tran t_wake_b  trig v(pdb)  val=$&half fall=1 td=1495n targ v(pdx) val=$&half fall=1 td=1495n
meas tran t_sleep_b trig v(pdxb) val=$&half rise=1 td=1595n targ v(pdx) val=$&half rise=1 td=1595n
meas tran t_wake_a  trig v(pda)  val=$&half fall=1 td=1795n targ v(pdx) val=$&half fall=1 td=1795n

* ================================================================ supply
* At ss and 85 C, slow takes some 300 ns to close its last few mV to vdd,
* and MP3 draws its charging current meanwhile, so the asleep window starts
* 350 ns after the sleep.
meas tran i_run    avg i(vmvdd) from=200n  to=295n
meas tran i_sleep  avg i(vmvdd) from=1450n to=1495n

* ================================================================ figures
let excursion_v  = max(pdx_high - pdx_run, pdx_run - pdx_low)
let idd_run_na   = 1e9 * i_run
let idd_sleep_na = 1e9 * i_sleep
echo "swap_excursion_v = $&excursion_v"
echo "idd_run_na = $&idd_run_na"
echo "idd_sleep_na = $&idd_sleep_na"

let sleep_s = min(t_sleep_a, t_sleep_b)
let wake_s  = min(t_wake_a, t_wake_b)
if sleep_s gt 0
  let sleep_ns = 1e9 * sleep_s
  echo "sleep_delay_ns = $&sleep_ns"
else
  echo "pdjoin: the core did not sleep after both channels did"
end
if wake_s gt 0
  let wake_ns = 1e9 * max(t_wake_a, t_wake_b)
  echo "wake_delay_ns = $&wake_ns"
else
  echo "pdjoin: the core did not wake with a channel"
end
.endc

.end
