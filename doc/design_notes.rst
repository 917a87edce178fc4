====================
Jerra design notes
====================

Each design failure met while building the circuit and drawing its blocks
is recorded here with its cause and fix. Run A is ``signoff run
signoff/jerra.toml`` on the schematic netlists of 2026-12-25. Run B is
``make crossings`` of the same day, also on the schematic. Run C is the
sign-off of .ci/run of 2026-12-25 with the drawn jerra_input, which runs
``signoff run signoff/jerra_input.toml`` and ``signoff run
signoff/jerra.toml`` with the extracted jerra_input in place of its
schematic and every other block as its schematic. Run D is ``make
crossings`` of the same day with the extracted jerra_input. Run E is
``signoff sim signoff/jerra.toml model`` at tt, ss_cold and ff_hot, and run
F is ``make records`` at tt, both of 2026-12-25 with the extracted
jerra_input. Run G is the sign-off of .ci/run at commit c6050ba, which
repeated run C's transistor figures and met the model's row. Run H is
``signoff run signoff/jerra.toml`` after the class-AB replicas moved into
jerra_output, with the other four blocks still schematics. Runs J and K
have all five blocks extracted: J is ``signoff run signoff/jerra.toml`` and
K the sign-off of .ci/run on a clean clone, which also runs every block's
own configuration. Run L is ``make crossings``, run M ``signoff sim
signoff/jerra.toml idd`` at the three corners and run N ``make curves``,
all with the five extractions and all of 2026-12-25. Run O is the sign-off
of .ci/run on a clean clone of commit 577fa73, after the empty places for
the dual's switches were left in jerra_input and jerra_summing, and it
repeated every figure of run K. Run S is ``signoff run
signoff/jerra_macro.toml`` on the drawn macro, run T ``signoff run
signoff/jerra.toml`` on the whole macro's extraction and run U the five
leaves' own configurations, all at commit 2dec4fb of 2026-12-25, and run W is
``make curves`` with ``make records`` on the whole macro. Run V is the
sign-off of .ci/run on a clean clone of commit 9a91d44, which repeated
every figure of runs S, T and U, and run X is ``make crossings`` on the
macro at the same commit. For the margins work, runs L0 to L3 are
``signoff sim --schematic`` of each step (section 26), run AA is ``signoff
run signoff/jerra.toml`` at commit 4c0ece4, run AB the leaves' and the
macro's own configurations at commit e61ee88, run AC ``make crossings`` at
commit be2e896, run AD ``make characterise`` at commit fd6984f and run AE
``make curves`` with ``make records`` at commit 59e6da3, all of 2026-12-25
on the whole macro's extraction unless stated. For the bias split (section
30), run AH is ``signoff run signoff/jerra.toml``, run AI the leaves' and
the macro's own configurations, run AJ ``make crossings``, run AK ``make
characterise`` and run AL ``make curves`` with ``make records``, all at
commit 132401e of 2026-12-25, and run AM, the sign-off of .ci/run on a
clean clone of commit 0f59008, repeated every figure of runs AH and AI.
Run AN is ``signoff run signoff/jerra_bias.toml`` at commit 1a6191a, with
the core's start-up row, and run AO, the sign-off of .ci/run on a clean
clone of commit 5acaf14, repeated every figure of runs AH, AI and AN. Every other
figure names the bench and corner that made it, run with ``signoff sim``,
and says which blocks were schematics.

1 Loop gain read on a railed amplifier
======================================

The first ac bench opened the follower with a 1 GH inductor from out to inn
and drove inn through a 1 F capacitor. At ss_cold with vicm at VDD-0.3 V the
loop gain read -141 dB. The operating point had failed, ngspice fell back to
a transient operating point, and in that transient the 1 F capacitor held
inn at 0 V while out sat at the upper rail.

The bench now injects the test signal with a series source between out and
inn, so the operating point is that of the closed follower. The loop gain is
-v(out)/v(inn), which is exact here because inn is a gate.

2 Unity-gain frequency below 15 MHz at ss_cold
==============================================

The first full run read 14.3 MHz at ss_cold and mid-supply against the 15 MHz
row, with 27.0 MHz at ff_hot. The NMOS pair (60u/1u) ran in moderate
inversion, and the bias current falls to 3.6 uA per unit at -40 C with wcs
resistors, so the NMOS side lost gm at the cold corner. At mid-supply the
NMOS tail MN4 (L = 1 um) also lost current at its low drain voltage.

Both pairs were widened to gm/ID 20 at 25 uA (NMOS 120u/1u, PMOS 240u/0.5u),
the steering mirror moved to L = 2 um, and its ratio set to 15:16, which
matches the two sides' unity-gain frequency at all three corners. The Miller
capacitors went from 1.7 pF to 1.6 pF each. Run A reads 18.1 MHz at ss_cold
and 30.8 MHz at ff_hot.

The spread of 1.7 times is wider than the 1.2 times of the passives alone.
The bias core runs at gm/ID 21 and 28 rather than deep in weak inversion, and
in the steering transition at ff_hot both pairs sit in moderate inversion,
so their summed gm rises by about 15%. Neither misses a row, and a deeper
weak-inversion core is the route to a narrower spread.

3 Operating point not found at ss_cold
======================================

The ac bench at ss_cold with vicm 0.3 V stopped with "Transient op failed,
timestep too small", and the offset, vos and follower benches reached their
operating points only through ngspice's transient fallback. Nodes behind
off devices had no dc path when the solver started.

The sign-off options add ``rshunt=1e12``, a 1 pS conductance from every node
to ground, and gmin stepping then converges in every bench. The shunt adds
at most 3.6 pA at the out pin, which the power-down leakage figure includes.
At ss_cold that shunt is most of the 0.0027 nA that pdcur reads.

4 A dead start-up read as an unmeasured row
===========================================

The first wake-up measurement stopped with no figure when a signal never
entered its band, and signoff counts an unmeasured row as an error, not as a
missed row. The planted dead start-up showed a second hazard. At ss_cold the
awake reference run of the broken circuit settled into a state with out at
0.53 V and 2.9 mA of shoot-through, and still drifted at its end.

A signal that has not settled by the end of the record, or whose awake
reference still drifts, now makes t_wake_us the whole record after the
release (11 us), so a dead start-up fails the 2 us row with a figure. The
reference run carries an operating-point hint on the bias core, so that it
starts on the running bias whatever the start-up does. The start-up bench
got the same rule and reads the whole 15 us after the ramp when the bias
never settles.

5 Phase margin lost to a longer bottom mirror
=============================================

To cut flicker noise, the bottom mirror MN5 and MN6 was lengthened from
34u/2u to 68u/4u. The noise at tt fell from 21.0 to 18.8 nV/rtHz, but the
phase margin at ff_hot and mid-supply fell to 49.5 deg. The gate area on the
mirror node grew four times and put the mirror pole at about three times the
crossover.

The mirror went back to 34u/2u. The noise row is met instead by the wider
input pairs of section 2, which divide every other device's noise by a
larger gm1 (18.5 nV/rtHz at tt in run A).

6 Phase margin near 59 deg at ff_hot
====================================

With the wider pairs, the phase margin at ff_hot and mid-supply read
59.3 deg with 520 Ohm zero resistors. The resistors were raised to 1 kOhm,
which moves the Miller zero into the left half-plane near 130 MHz. The
phase margin rose by 6.5 deg to 65.8 deg worst in run A, and the loop keeps
a gain margin of about 16 dB at ff_hot (ac loop data, ff_hot, mid-supply and
VDD-0.3 V).

7 Bias current moving with the supply
=====================================

Without cascodes in the beta-multiplier core, drain-induced barrier lowering
of MN2 moved the unit current by 8% between 2.7 V and 3.6 V (block_bias, tt).
Matched NMOS cascodes on MN1 and MN2 hold their drains together, and the
unit current now moves by 0.7% (4.996, 5.010 and 5.032 uA at 2.7, 3.0 and
3.6 V).

8 Crossings
===========

The shortest benches were run once at the crossings that the
specification's ranges allow, outside CI. Run B did so on the schematic
with the first handover, and run D repeated it with the moved handover and
the extracted jerra_input. Neither found a block that stopped working or a
row that was missed. The figures of run D are listed below, each the worst
over the points its row judges.

.. list-table::
   :header-rows: 1

   * - Corner
     - UGF (MHz)
     - Phase margin (deg)
     - Sweep phase margin (deg)
     - Offset shift (mV)
     - Wake-up (us)
     - Start-up (us)
     - Follower error (mV)
     - Handover (V)
   * - ss, 85 C, 2.7 V, wcs
     - 20.9
     - 72.0
     - 71.2
     - 0.066
     - 0.157
     - 1.47
     - 0.103
     - 1.34
   * - ff, 85 C, 2.7 V, bcs
     - 29.8
     - 64.1
     - 62.8
     - 0.211
     - 0.121
     - 0.96
     - 0.368
     - 1.39
   * - ss, -40 C, 2.7 V, bcs
     - 30.1
     - 65.9
     - 65.9
     - 0.053
     - 0.168
     - 1.23
     - 0.060
     - 1.40
   * - ff, 85 C, 3.6 V, wcs
     - 20.0
     - 73.2
     - 71.6
     - 0.157
     - 0.236
     - 0.82
     - 0.594
     - 2.36

The handover is the common mode at which the PMOS pair has lost half its
tail current (block_input). At 2.7 V and 85 C the transition runs from 1.09 V
to 1.57 V, with 0.18 V left above the NMOS pair's working range and 0.17 V
below the PMOS pair's edge. The summed pair gm spreads by 1.14 at most over
the three common modes there (ff, 85 C, 2.7 V).

9 Start-up hidden inside the supply ramp
========================================

The start-up bench first timed the bias only after a 10 us supply ramp. The
bias settled and the injector let go 6.3 us to 9.4 us into the ramp
(startup, ff_hot and ss_cold), before the ramp ended, so t_start_us read
0 us at every corner and never measured the start-up itself.

The bench now also steps the supply from 0 to VDD in 100 ns, with the bias
awake, the same loads and the same criteria: every output within 2% of its
final value, the injector below 1% of the MN1 branch current, and that
branch above 0.25 uA. Each case counts from the moment the supply reaches
VDD, and t_start_us is the later of the two. A case still unsettled in the
last 0.5 us of its record reads the whole 15 us, so a dead start-up fails the
bias_startup row with a figure. The planted dead start-up reads 15 us in
both cases at ss_cold.

The figures below come from the startup bench on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp, from its start (us)
     - Ramp, from its end (us)
     - Step (us)
     - t_start_us
     - Injector at the end (nA)
   * - tt
     - 8.21
     - 0
     - 0.860
     - 0.860
     - 0.0020
   * - ss_cold
     - 9.42
     - 0
     - 1.226
     - 1.226
     - 0.0017
   * - ff_hot
     - 6.28
     - 0
     - 0.821
     - 0.821
     - 0.0029

10 Handover placement and each pair's offset
============================================

The first cut placed the handover near VDD-1.6 V. Mid-supply then lay inside
the steering transition at tt (PMOS pair 3.5 uA and NMOS pair 43.8 uA at
1.5 V) and at ff_hot (46.3 uA and 19.3 uA at 1.8 V), and in the NMOS region
at ss_cold (ac, mid-supply). Every row specified at mid-supply therefore
measured the NMOS pair or a blend of both, and the PMOS pair's own offset
sigma was not measured by any row.

The offset bench now takes vicm as a parameter, with mid-supply as its
default, and two rows of the project's own hold the offset sigma at 0.3 V
(PMOS pair alone) and at VDD-0.3 V (NMOS pair alone) to 3 mV over 30
mismatch samples at every corner. The PMOS pair's region has the larger
offset at every corner, as the figures below show (vos, 30 samples, on the
schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma at 0.3 V (mV)
     - Sigma at VDD-0.3 V (mV)
   * - tt
     - 2.20
     - 1.49
   * - ss_cold
     - 2.05
     - 1.50
   * - ff_hot
     - 2.40
     - 1.49

The handover was then moved up so that mid-supply lies in the PMOS pair's
region at tt. Only the VSTEER diode changed. MPV went from 1.5u/4u to
3.5u/4u, which raises the handover by 0.33 V at tt (block_input). MNV and
MNVS keep their sizes, so the branch still draws one NU unit, and no matched
device of jerra_input changed.

The limit on moving it up is the PMOS pair's headroom at ss_cold. The
block_input bench finds each pair's working range with the steering gate
forced, as the common modes where that pair alone keeps 95% of its
mid-supply gm, and compares it with the transition, taken from 1% to 99% of
the tail steered. The figures below come from block_input on the schematic,
with the new MPV. The crossing corners were run through benches/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Handover before (V)
     - Handover now (V)
     - Transition now (V)
     - NMOS pair works above (V)
     - PMOS pair works below (V)
     - Steered at mid-supply now
   * - tt
     - 1.388
     - 1.722
     - 1.53 to 1.91
     - 0.94
     - 2.08
     - 0.4%
   * - ss_cold
     - 1.209
     - 1.456
     - 1.31 to 1.61
     - 0.94
     - 1.75
     - 4.4%
   * - ff_hot
     - 1.846
     - 2.274
     - 2.05 to 2.50
     - 1.01
     - 2.69
     - 0.003%
   * - ss, 85 C, 2.7 V, wcs
     - 0.951
     - 1.342
     - 1.12 to 1.57
     - 0.91
     - 1.74
     - 53%
   * - ff, 85 C, 2.7 V, bcs
     - 0.969
     - 1.387
     - 1.16 to 1.61
     - 0.85
     - 1.82
     - 34%
   * - ss, -40 C, 2.7 V, bcs
     - 1.120
     - 1.398
     - 1.24 to 1.55
     - 0.94
     - 1.72
     - 23%
   * - ff, 85 C, 3.6 V, wcs
     - 1.977
     - 2.359
     - 2.14 to 2.58
     - 1.03
     - 2.72
     - 0%

The transition now lies inside both working ranges at every corner. At
least 0.138 V is left at the PMOS end (ff, 85 C, 3.6 V, wcs, and 0.140 V at
ss_cold) and 0.204 V at the NMOS end (ss, 85 C, 2.7 V). Before the move the
transition began up to 0.19 V below the NMOS pair's working range at 2.7 V
and 85 C. At mid-supply the NMOS pair now carries 0.19 uA of 50 uA at tt, 1.4 uA of 35.5 uA at
ss_cold and 2 nA at ff_hot (ac, mid-supply).

The rows at mid-supply stay met at every corner and now measure the PMOS
pair, as the next table shows (ac, offset, and vos with 30 samples, before
and after the move, on the schematic).

.. list-table::
   :header-rows: 1

   * - Figure at mid-supply
     - tt before
     - tt now
     - ss_cold before
     - ss_cold now
     - ff_hot before
     - ff_hot now
   * - Unity-gain frequency (MHz)
     - 23.2
     - 23.1
     - 18.1
     - 19.8
     - 30.8
     - 26.9
   * - Phase margin (deg)
     - 69.7
     - 77.7
     - 74.4
     - 80.9
     - 65.9
     - 73.1
   * - Open-loop gain (dB)
     - 96.5
     - 92.7
     - 102.3
     - 99.1
     - 83.1
     - 80.9
   * - Offset sigma (mV)
     - 1.37
     - 2.02
     - 1.48
     - 1.82
     - 1.60
     - 2.18
   * - Offset shift (mV)
     - 0.066
     - 0.066
     - 0.031
     - 0.031
     - 0.214
     - 0.213

The offset sigma at mid-supply rises because it is now the PMOS pair's, and
the NMOS pair's region keeps its own row at VDD-0.3 V. The supply current at
tt and mid-supply reads 0.573 mA, against 0.659 mA before, because the
steered current and its return branch are idle in the PMOS region. The NMOS
region draws 0.769 mA at VDD-0.3 V, of which 120 uA flows into the load
(idd_vicm_high_ma, tt).

11 Phase margin inside the transition
=====================================

Inside the steering transition both pairs conduct, and their summed gm
rises by about 15% (block_input), so the unity-gain frequency peaks and the
phase margin dips between the three common modes of the phase margin row.
Before the handover moved, the phase margin fell to 62.8 deg at ff_hot with
vicm at 1.9 V, against 65.9 deg at mid-supply, while the unity-gain
frequency reached 30.8 MHz (pmsweep, ff_hot).

The pmsweep bench repeats the loop-gain measurement of the ac bench from
0.1 V to VDD-0.1 V in 0.1 V steps. A point whose follower has lost its
operating point (out more than 10 mV from inp) makes the sweep read 0 deg,
which fails its row, and a failed measure voids the run. The row
phase_margin_sweep holds the worst point to 55 deg at every corner. The figures below come from
pmsweep on the schematic with the moved handover.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst phase margin (deg)
     - At vicm (V)
     - Highest UGF (MHz)
     - At vicm (V)
   * - tt
     - 69.1
     - 1.8
     - 26.2
     - 1.7
   * - ss_cold
     - 73.6
     - 1.5
     - 21.0
     - 1.4
   * - ff_hot
     - 63.0
     - 2.3
     - 31.0
     - 2.3

The sweep also shows the unity-gain frequency falling at its two ends, to
14.6 MHz at ss_cold with vicm at VDD-0.1 V and 15.0 MHz at ff_hot with vicm
at 0.1 V. There the output sits 0.1 V from a rail into 10 kOhm, below the
saturation voltage of MPO or MNO, and the output stage loses gain. No row
applies there, because the unity-gain frequency is specified at mid-supply.

12 The drawn input core
=======================

layout/jerra_input.py draws jerra_input as one cell of 73 um by 98 um
(7125 um2). The kit's sg13_hv_pmos and sg13_hv_nmos PCells draw every unit
transistor, and the script places the units in rows, with a dummy at each
end of every row. The NMOS rows lie in the lower part inside a substrate
ring, with two substrate strips between the mirror rows and the pair. The
PMOS rows share one n-well, which carries its own ring of n-well ties at vdd.
Every unit reaches horizontal Metal2 tracks across its row, and vertical
Metal3 straps join each net's tracks across rows. The straps of inn and
inp, fn1 and fn2, and fp1 and fp2 are mirrored about the centre line.

The arrays are listed in the next table, with the pattern of each.

.. list-table::
   :header-rows: 1

   * - Devices
     - Unit
     - Arrangement
   * - MP1, MP2, MPS
     - 10u/0.5u, two fingers, 12 units each
     - two rows facing one gate channel, each row a palindrome with six
       units of each device, common-centroid in both directions
   * - MPT, MPV
     - 6u/2u, two fingers, 5 units; MPV alone
     - one row beside the pair in the same well
   * - MPD, MPR1, MPR2
     - 5u/1u, one finger, 10, 5 and 5 units
     - one row, interdigitated, the second half mirroring the first with
       MPR1 and MPR2 exchanged
   * - MN1, MN2
     - 10u/1u, two fingers, 6 units each
     - one row, ABBA repeated, common-centroid
   * - MN3, MN4, MN4c
     - 5u/2u, one finger, 16, 15 and 15 units
     - three rows, interleaved unit by unit
   * - MNV, MNVS, MNSD
     - as drawn in the schematic
     - one row beside the pair's gate channel

The kit deck finds no DRC error, LVS matches the schematic with every PMOS
body on vdd, and the project's own measurement puts every N+ area within
10.5 um of a substrate tie (run C, jerra_input.toml).

The first drawing was not symmetric. In both PMOS pair rows fn1 had its
track beside tailp and fn2 beside the dummies' vdd track, and the inp track
of the NMOS pair ran 0.7 um beside the steer track of the small NMOS row
over the whole width. The extraction gave inp 7.6 fF to steer against
1.0 fF for inn, and fn1 and fn2 differed by 3 fF to vdd. The upper PMOS row
now mirrors the track order of the lower one, a vss line on each side
shields the NMOS pair's gate tracks, and the return mirror's tracks are
evenly spaced with vdd on both sides. The extracted totals now agree within
0.2 fF for fn1 and fn2 (33.6 fF) and for inn and inp (89.8 fF), and within
0.5 fF for fp1 and fp2 (31.0 fF), each from ``signoff extract
signoff/jerra_input.toml``.

Every bench that probed a device of jerra_input by its schematic name
failed on the extraction, whose devices are renumbered. The ac bench no
longer prints the pair currents, and block_input now reads the PMOS pair's
current through ammeters between the core and the summing stage, and each
pair's gm alone from the summing stage's output with the steering gate
forced. Its transition counts the PMOS pair's loss of current against its
value at -0.1 V, which includes the tail's own drift with common mode. Its
transition edges therefore lie up to 0.05 V below those of section 10, and
the share steered at mid-supply reads 1.0% at tt, 5.1% at ss_cold and 0.6%
at ff_hot.

13 What extraction moved
========================

The table below compares the sign-off benches with jerra_input as its
schematic and as its extraction, each through ``signoff sim`` at the
corner, with every other block as its schematic. The schematic has no
estimated wire loads any more, so the difference is the drawn wiring and
the per-finger junctions.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss_cold schematic
     - ss_cold extracted
     - ff_hot schematic
     - ff_hot extracted
   * - Unity-gain frequency (MHz)
     - 23.09
     - 23.12
     - 19.81
     - 19.81
     - 26.85
     - 26.89
   * - Phase margin at mid-supply (deg)
     - 77.7
     - 78.4
     - 80.9
     - 81.5
     - 73.1
     - 74.0
   * - Phase margin at VDD-0.3 V (deg)
     - 70.2
     - 70.4
     - 73.8
     - 73.9
     - 65.8
     - 66.0
   * - Offset shift (mV)
     - 0.066
     - 0.066
     - 0.031
     - 0.031
     - 0.213
     - 0.214
   * - Offset sigma at mid-supply (mV)
     - 2.02
     - 1.62
     - 1.82
     - 1.55
     - 2.18
     - 1.64
   * - Input noise at 100 kHz (nV/rtHz)
     - 18.35
     - 18.30
     - 16.49
     - 16.45
     - 18.79
     - 18.74

The unity-gain frequency, the offset shift and the noise move by less than
0.3%. The phase margin gains up to 0.9 deg. At tt and mid-supply the
extracted netlist reads 78.4 deg, 79.2 deg with its 126 wiring capacitors
taken out, and the schematic 77.7 deg. The wiring therefore costs 0.7 deg,
and the extraction's one instance per finger reads 1.5 deg above the
schematic's multi-finger instances, with the same junction areas on fn1 and
fn2 (45.6 um2 of drain each). That second part was not traced further.

The offset sigma moves by up to a quarter, down at mid-supply and up at
VDD-0.3 V (1.90 mV extracted against 1.49 mV on the schematic at tt). Two
effects are mixed there and were not separated. The extraction is one
instance per finger, and the kit draws its random width and length offsets
once per instance (3 nm each, not scaled by area), so the fingers of a
device average them where the schematic's single instance takes one draw.
Every instance also draws in a new order, so the 30 samples differ as a
whole, and a 30-sample sigma carries about 13% of scatter on its own. Every
sigma stays below the 3 mV row.

14 LU.b read two ways
=====================

The layout rules state LU.b as the largest distance from any portion of an
N+ area to a substrate tie. The kit's KLayout deck grows the ties by 20 um
and flags only N+ areas that touch none of the grown region, so an area
passes once any part of it lies within reach. layout/rules.py measures the
farthest point of every N+ area instead.

Both pass the drawn core, where the farthest point lies 10.5 um from a tie.
They disagree on the planted fault missing_substrate_strips, which leaves
out the two strips between the NMOS rows. The deck still finds no error,
and the script finds 19 areas with points up to 21.9 um away, which fails
the row lub_distance. The drawn core meets both readings, and the
project's row keeps the stricter one.

15 Model against the transistors
================================

The model's bench (model/bench.py) simulates the flat extracted macro at the
corner three times: the follower's operating point with readouts of every
signal-path device, the input stage with gp and gn held inside the macro at
the follower's levels, and the macro's own Miller branches, taken out of its
netlist by their nets. Devices are found by their flat nets (xsum_nb,
xin_ret). It then runs the transistors' ac, noise and offset benches at the
same corner. Three failures of the first cut are
listed below with their causes and fixes.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Noise at 100 kHz read 22.5 nV/rtHz against 18.3 on the transistors
       (tt).
     - The PMOS flicker noise of the kit falls as 1/f^1.15, not 1/f. The
       model divided every device's sfl readout (its density at 1 Hz) by f,
       which overstated the PMOS pair and the top sources by 2.8 times in
       power at 1 kHz.
     - Each device's exponent lp_ef is read too, and the flicker terms are
       kept as (density, exponent) pairs. The model now reads 18.25 nV/rtHz.
   * - Unity-gain frequency 6.1% low at ss_cold (18.61 MHz against 19.81).
     - Mid-supply at ss_cold lies 0.1 V below the handover, where the NMOS
       pair carries 5% of the tail. The model scaled each pair's gm
       linearly with its current, but the pairs are in moderate inversion,
       so the NMOS pair gives 6.4% of its full gm there and the PMOS pair
       loses less than 5%.
     - gm scales as the share raised to an exponent, taken from the summed
       gm at the handover (0.5 of the tail each). The error is now 0.74%.
   * - Offset shift 0.105 mV against 0.214 mV at ff_hot.
     - The input-stage bench held gp and gn at fixed levels (VDD-0.75 V and
       0.75 V). The output conductance of the summing stage turned the
       difference from the follower's levels into 0.1 mV of PMOS-region
       offset.
     - The bench holds gp and gn at the levels of the follower's operating
       point. The model reads 0.185 mV.

The figures of run E are in section 8 of the datasheet. The unity-gain
frequency agrees within 0.74% at every corner, and gm1 / (2 pi Cc) alone
reads 4.2% to 5.7% high (ugf_gm_cc_mhz), which confirms the review's case
R10. The offset shift stays 14% to 25% low, because the model weights the
two pairs' offsets at mid-supply and leaves out their drift across each
pair's own range (up to 0.015 mV). The offset sigma reads 9% to 11% below
the 30-sample sigmas of run C, inside their scatter, and 5% above the
schematic's 1.49 mV at VDD-0.3 V (section 10).

16 Model records
================

``make records`` runs the model bench at tt, writes the model's records to
build/model/ (offset against vicm in 10 mV steps, the noise spectrum from
10 Hz to 10 MHz, and gain and phase margin against the load capacitance),
prints the model's figures at the spot points, and runs one transistor spot
check for each record through ``signoff sim``. The results of run F are
listed below.

.. list-table::
   :header-rows: 1

   * - Record
     - Spot
     - Model
     - Transistors
     - Transistor bench
   * - Offset against vicm
     - highest offset (mV)
     - 0.103
     - 0.112
     - offset
   * - Offset against vicm
     - lowest offset (mV)
     - 0.049
     - 0.046
     - offset
   * - Noise spectrum
     - 1 kHz (nV/rtHz)
     - 146.2
     - 144.4
     - noise
   * - Noise spectrum
     - 100 kHz (nV/rtHz)
     - 18.25
     - 18.30
     - noise
   * - Gain and phase margin against load
     - 20 pF, unity-gain frequency (MHz)
     - 21.67
     - 21.64
     - ac, cload 20 pF
   * - Gain and phase margin against load
     - 20 pF, phase margin at mid-supply (deg)
     - 67.5
     - 67.4
     - ac, cload 20 pF

The model's load record gives 59.5 deg at 30 pF, 49.1 deg at 50 pF and
36.3 deg at 100 pF. The dc gain does not depend on the load capacitance
(92.6 dB). No spot check disagrees by more than 10%.

17 Miller capacitors at a tenth
===============================

The planted fault tests/faults/miller_tenth.patch draws both Miller
capacitors 10.3 um square instead of 32.7 um. At tt the transistors' phase
margin falls to -23.5 deg at VDD-0.3 V and 2.6 deg at mid-supply, and the
unity-gain frequency rises to 83.0 MHz, so the phase_margin row fails. The
model follows: its Miller capacitance falls with the patch, its unity-gain
frequency rises from 23.0 to 86.6 MHz and its phase margin falls from 78.2
to 2.8 deg (``signoff sim`` of the model and ac benches on a patched copy).


18 The four other blocks drawn
==============================

Each of jerra_summing, jerra_output, jerra_bias and jerra_powerdown is drawn
by its own script in layout/ from the kit's PCells. layout/cells.py holds
what the five scripts share (the PCell call, the unit rows, the tie rings
and the port labels), and jerra_input.py draws the same GDS through it as
before. Every block has a substrate ring, an n-well ring around its PMOS
rows, TGO over the whole cell and every port labelled on metal. The
drawings are listed in the next table, with the figures of their own
configurations in run K. jerra_input also keeps an empty place beside MPT
in its n-well, 9.5 um by 7 um, for the dual's channel switch.

.. list-table::
   :header-rows: 1
   :widths: 16 44 12 28

   * - Block
     - Arrangement
     - Area (um2)
     - Own row, tt / ss_cold / ff_hot
   * - jerra_summing
     - MP3 and MP4 over two rows (ABBAAB over BAABBA), MN5 and MN6 as 17
       units each over two rows with the devices exchanged, MN7 and MN8 and
       MP5 and MP6 in ABBA rows, MND2 between three units each of MNC and
       MNF, MPD2 between those of MPC and MPF. An empty place at both ends
       of the source rows keeps room for the dual's channel switches.
     - 4610
     - summing_current 139.1 / 98.7 / 182.9 uA (85 to 210)
   * - jerra_output
     - MPO and MNO as rows of 35 single-finger units with a dummy at each
       end, MPD1 and MND1 one unit each at position 18 of their row, out
       on Metal2 inside the rows with eight Metal3 straps, the two 1.6 pF
       cap_cmim side by side below with their Metal5 bottom plates on out,
       the rppd zero resistors outside them.
     - 5248
     - quiescent_current 367.3 / 247.2 / 526.9 uA (200 to 650)
   * - jerra_bias
     - MN1 and MN2 as 36 units of 5u/1u over two rows, each row
       BBBBABBBBBBBBABBBB, so both share one centroid. The rppd R1 and
       the two rhigh lie on their side in the bottom band, the cascodes,
       the vbn mirror and the start-up in one NMOS row, the PMOS mirror as
       3u/2u units in the n-well with MP5 setting the width.
     - 7187
     - bias_supply 26.3 / 18.8 / 34.6 uA (15 to 45)
   * - jerra_powerdown
     - one NMOS and one PMOS row, each D212D.
     - 464
     - buffer_delay 1.65 / 1.82 / 1.45 ns (at most 10)

Each block row is read at the block's own pins, with the extracted block
between the other leaves as schematics in a follower at mid-supply. Every
N+ point lies within 12.2 um of a substrate tie, and no spacing beside a
wide line is short, in every block (layout/rules.py, run K). The pictures
are in doc/plots/.

19 Failures met while drawing
=============================

The failures met while drawing the four blocks are listed below with their
causes and fixes.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - pSD.b notches between the PMOS units, in three blocks.
     - The merged pSD rectangle of a PMOS row stopped 0.1 um past the row,
       and each PCell's own pSD reaches 0.4 um below its activ.
     - The rectangle reaches 0.45 um (0.5 um in jerra_bias) past the rows.
   * - Minimum metal area on Metal1 to Metal4 at lone via pads.
     - A 0.29 um pad is 0.084 um2, and a 0.3 um wide device leaves its via
       pad short of 0.09 um2 on Metal1.
     - Stacked vias get 0.4 um pads, and a 0.29 by 0.4 um Metal1 patch sits
       under the source vias of MN6 and MP5.
   * - A fault build failed while the kit's PCells were drawn.
     - The kit's PCell library writes its modules to the temporary folder
       under fixed names and deletes them, so two KLayout runs at once
       break each other.
     - layout/cells.py gives each KLayout run a temporary folder of its
       own.
   * - fn2 loaded 12.1 fF to nb against 4.1 fF for fn1 in the first
       summing extraction.
     - fn2 sat beside the mirror's gate channel in both mirror rows and
       beside nb in the cascode row.
     - fn1 and fn2 take turns beside the gate channel. Both nodes now total
       45.7 and 45.4 fF.
   * - MND2 could not be one unit of the MNC array.
     - MNC was 12u in two fingers of 6 um, MND2 is 4u/1u.
     - MNF and MNC are drawn as three fingers of 4 um, with the same width
       and length.
   * - LVS mismatch on pcore and vbp in jerra_bias.
     - MP4 was given gate pcore in its row legend.
     - The legend gives MP4 its gate vbp.
   * - The follower's operating point failed with the first extracted bias.
     - The ncasc tracks ran beside ncore and pcore and coupled 32 fF and
       16 fF.
     - The tracks are reordered with vss between ncasc and ncore, which
       leaves 8 fF and 0.9 fF.
   * - idd, startup and the model bench would read no value on an
       extracted output stage or bias, and the block benches of the summing
       stage, the output stage and the bias probed devices by name.
     - An extraction renumbers its devices, so @n.xdut.xout.xmpo and
       @n.xdut.xmn7 no longer exist.
     - ac.sp no longer reads the output pair, and idd and startup run
       through benches/probe.py, which finds each device by its gate and
       channel nets and sums its fingers. The block benches read at the
       blocks' pins.
   * - The model bench failed at every corner after the replicas moved.
     - model/decks/miller.sp still instantiated jerra_output with nine
       nodes against its eleven ports.
     - The deck gives pd1 and nd1.

20 Operating point of the extracted bias
========================================

With jerra_bias extracted, the DC operating point of the whole amplifier
failed at every corner. Newton's iteration, both gmin stepping methods and
source stepping gave up, and ngspice fell back to a transient operating
point, which took 20 s for each operating point and still stopped with
"timestep too small" at 5 of the 29 points of pmsweep at tt. The cause is
MN2 drawn as 32 single-finger units, which Magic extracts as 32 devices.
The schematic fails in the same way when its MN2 is split into 32 units of
5u/1u, it converges again as eight units of four fingers, and it fails
again as two of sixteen. Setting every bias node to its running level by
.nodeset, other tolerances, the KLU solver and a transient operating point
alone (``optran 0 0 0``) were tried and none converged at every point.

The whole amplifier therefore simulates the bias from Magic's extraction
with its parallel fingers joined. layout/fingers.py writes each group of
fingers on the same nets with the same width and length as one device of
that many fingers, with their junction areas and perimeters summed, and
keeps every capacitor (``make extracted``, build/extracted/
jerra_bias.joined.spice). Its 85 devices become 27. Every operating point
of the sign-off then converges without the transient fallback, and
bias_startup reads 1.260, 1.416 and 0.678 us at tt, ss_cold and ff_hot
against 1.259, 1.413 and 0.683 us with the 85 devices. signoff/
jerra_bias.toml still signs off the bias on Magic's own extraction, whose
block bench starts from power-down.

The mismatch rows see the joined bias as one draw for each device, which
matters only for the bias current. The other four blocks stay one device a
finger.

Two benches were also made shorter. vos now releases the follower at 1 us
and reads the offset from 3.5 us to 4 us with a 50 ns step, where it ran to
8 us with a 10 ns step, and gave the same offsets to 1 uV on four samples
at ss_cold. pmsweep reads its loop gain from 100 kHz instead of 10 Hz, on
the same frequency grid, because it reads only the crossover.

21 What extracting the four blocks moved
========================================

The table below compares the whole amplifier with the four blocks as their
schematics with estimated wire loads (run G, whose figures run H repeated
after the replicas moved) and with all five blocks extracted (run K). The
top-level wire loads in ip/jerra.spice are estimated in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss_cold schematic
     - ss_cold extracted
     - ff_hot schematic
     - ff_hot extracted
   * - Unity-gain frequency (MHz)
     - 23.12
     - 23.10
     - 19.81
     - 19.84
     - 26.89
     - 26.92
   * - Phase margin at mid-supply (deg)
     - 78.4
     - 77.4
     - 81.5
     - 80.4
     - 74.0
     - 73.0
   * - Phase margin at VDD-0.3 V (deg)
     - 70.4
     - 70.7
     - 73.9
     - 74.2
     - 66.0
     - 66.0
   * - Worst phase margin of the sweep (deg)
     - 69.4
     - 69.5
     - 73.9
     - 73.7
     - 63.4
     - 63.2
   * - Open-loop gain (dB)
     - 92.7
     - 93.0
     - 99.1
     - 99.5
     - 80.9
     - 81.3
   * - Input noise at 100 kHz (nV/rtHz)
     - 18.30
     - 18.07
     - 16.45
     - 16.19
     - 18.74
     - 18.50
   * - Offset sigma at mid-supply (mV)
     - 1.62
     - 1.19
     - 1.55
     - 1.16
     - 1.64
     - 1.17
   * - Offset sigma at VDD-0.3 V (mV)
     - 1.90
     - 1.41
     - 1.90
     - 1.43
     - 1.86
     - 1.39
   * - Offset shift (mV)
     - 0.066
     - 0.063
     - 0.031
     - 0.030
     - 0.214
     - 0.199
   * - Supply current (mA)
     - 0.573
     - 0.584
     -
     -
     -
     -
   * - Wake-up (us)
     - 0.176
     - 0.213
     - 0.208
     - 0.252
     - 0.164
     - 0.186
   * - Bias start-up (us)
     - 0.860
     - 1.260
     - 1.226
     - 1.416
     - 0.821
     - 0.678

The drawn summing and output stages cost little phase margin. The worst
point of the common-mode sweep falls by 0.2 deg at ff_hot (vicm 2.3 V), and
the margin at mid-supply by about 1 deg at every corner, because out now
carries 124 fF of wiring against the 50 fF estimated and gp and gn 32 fF and
21 fF that were not estimated at all. The unity-gain frequency and the gain
move by less than 0.5 dB or 0.2%. The bias start-up is slower by up to
0.4 us at tt, because the extracted core nodes (ncore 63 fF, ndegen 42 fF)
carry three to four times their estimated loads, and the wake-up follows by
up to 0.04 us. Every figure keeps its margin to its row.

The offset sigma falls by about a quarter at every corner and both common
modes. The kit draws its random width and length offsets once per
instance, 3 nm each and not scaled by area, and the extracted summing and
output stages are one instance a finger, so MN5 and MN6 now average 17
draws each and MP3 and MP4 12, where their schematics took one. The
model's sigma, which scales with the device areas alone, reads 1.34 to
1.40 mV at mid-supply (run K, model), above the transistors. The row's
limit of 3 mV is far from both.

The supply current at mid-supply rises by 0.011 mA at tt, as the extracted
output stage draws 362.7 uA against 352.3 uA, and reaches 0.811 mA at
ff_hot against 0.799 mA. That corner is outside the tt-only row and is
listed in the datasheet.

22 Crossings with five extracted blocks
=======================================

``make crossings`` ran the shortest benches once with all five blocks
extracted (run L, 36 minutes), at ss with 85 C and 2.7 V (ss_hot_low), ff
with 85 C and 2.7 V (ff_hot_low), and passives set against the transistors
(ss_cold_bcs, ff_hot_wcs). Every row those benches feed is met at every
crossing, and every block keeps working, as the next table shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Unity-gain frequency (MHz)
     - 20.91
     - 29.90
     - 30.24
     - 19.94
   * - Worst phase margin of the three vicm (deg)
     - 71.3
     - 64.2
     - 66.3
     - 73.2
   * - Worst phase margin of the sweep (deg)
     - 70.9
     - 62.6
     - 65.4
     - 71.6
   * - Open-loop gain (dB)
     - 91.4
     - 82.2
     - 98.1
     - 82.1
   * - Offset shift (mV)
     - 0.063
     - 0.196
     - 0.050
     - 0.166
   * - Wake-up (us)
     - 0.222
     - 0.173
     - 0.197
     - 0.254
   * - Follower settled error (mV)
     - 0.102
     - 0.357
     - 0.054
     - 0.599
   * - Bias start-up (us)
     - 1.891
     - 1.429
     - 1.637
     - 0.713
   * - Bias block supply current (uA)
     - 27.7
     - 34.2
     - 23.6
     - 27.9
   * - Handover (V)
     - 1.337
     - 1.381
     - 1.392
     - 2.353
   * - Summed pair gm, highest over lowest
     - 1.120
     - 1.138
     - 1.130
     - 1.033
   * - Summing stage current (uA)
     - 147.6
     - 181.0
     - 123.4
     - 149.3
   * - Output stage quiescent current (uA)
     - 341.9
     - 458.0
     - 305.6
     - 440.4

The lowest phase margin of any crossing, 62.6 deg at ff_hot_low with vicm
1.4 V inside the steering transition, lies 0.6 deg below ff_hot's 63.2 deg,
because the low supply puts the handover at mid-supply where the summed
transconductance peaks (29.9 MHz). The highest unity-gain frequency, 30.5 MHz
at ss_cold_bcs, comes from the low resistance and capacitance of the bcs
passives. No crossing is added as a row.

23 Failures met while assembling the macro
==========================================

layout/jerra.py places the five leaf drawings as ``make layout`` builds
them, mirrors jerra_summing top to bottom so that its folding-node straps
face the input stage's at heights both reach, and wires the top nets with
straight Metal4 and Metal5 tracks. The failures met on the way are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - jerra_input and jerra_summing both wrote a unit cell mirror_n, of
       other sizes (review case M2).
     - Unit cells were named by the unit alone, so a macro holding both
       GDS would have merged them.
     - Drawing names every unit cell after its block, and jerra.py stops on
       any cell name that it meets twice. The flattened geometry of all
       five leaves is unchanged.
   * - Kit DRC M2.b at the summing stage's nd1 landing.
     - A 0.4 um pad of a stacked via on a 0.29 um Metal2 track, at 0.6 um
       pitch, left 0.2 um to the neighbouring tracks.
     - A stack that lands on a leaf's own track or strap keeps the via's
       0.29 um pad there.
   * - Kit DRC M5.b under the output stage's vdd straps.
     - Each Metal4 strap ends in two TopVia1 pads 0.8 um wide at 1 um pitch,
       which left a 0.2 um notch on Metal5.
     - A Metal5 bar joins both pads.
   * - The planted fault miller_tenth crashed the macro's build instead of
       failing its row.
     - Smaller Miller plates move the zero resistors and shorten the out
       band on Metal5, so the top-level wires to cp, cn and out ended on
       nothing and LVS of the macro failed.
     - jerra.py reads cp and cn from the output stage's own labels, and the
       out pin starts at the outermost out strap, which every plate size
       keeps. The fault now fails phase_margin (run T).
   * - The bias's fingers could not be joined in the flat netlist as in the
       leaf.
     - Joining every group would also join the other blocks' fingers and
       take away their own mismatch draws. Joining only the groups that
       the bias's leaf extraction holds found its dummies (four terminals
       on vss, 2u/2u) six times against the leaf's two, since every leaf
       draws such dummies.
     - fingers.py joins exactly the leaf's groups, each found whole, with
       inner nets named xbias_*. Dummies tied wholly to a supply stay as
       drawn.
   * - Magic's abstract gave vdd a pin of 19 um out of its 236 um stripe.
     - A name on the text layer (126/25) makes a pin of the via-free piece
       of metal under it only.
     - The pins are drawn on the pin layers (126/2, 67/2, 50/2) with their
       names there, so the abstract takes each whole shape. layout/rules.py
       reads names on the pin layers too.
   * - The five block benches failed in jerra.toml.
     - They instantiate the leaves, and the flat extraction of the macro
       holds no leaf subcircuit.
     - They stay in the leaves' own configurations. ``make crossings``
       runs them there, through benches/crossings_BLOCK.toml, which add
       the crossing corners of benches/crossing_corners.toml to each
       leaf's configuration.

24 What the top-level wiring moved
==================================

The table below compares the whole amplifier on the five extracted leaves
with the estimated top-level wiring of ip/jerra.spice (run O, whose figures
equal run K's) and on the extraction of the whole macro (run T). The start-up
bench changed between the two runs. In run O it timed the bias alone with
lumped loads, and in run T it times the bias inside the macro with pd low,
loaded by the real stages (review case M1).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt leaves
     - tt macro
     - ss_cold leaves
     - ss_cold macro
     - ff_hot leaves
     - ff_hot macro
   * - Unity-gain frequency (MHz)
     - 23.10
     - 23.08
     - 19.84
     - 19.83
     - 26.92
     - 26.89
   * - Phase margin at mid-supply (deg)
     - 77.4
     - 76.9
     - 80.4
     - 79.9
     - 73.0
     - 72.4
   * - Phase margin at VDD-0.3 V (deg)
     - 70.7
     - 70.2
     - 74.2
     - 73.8
     - 66.0
     - 65.4
   * - Worst phase margin of the sweep (deg)
     - 69.5
     - 68.9
     - 73.7
     - 73.2
     - 63.2
     - 62.5
   * - Open-loop gain (dB)
     - 93.0
     - 93.0
     - 99.5
     - 99.5
     - 81.3
     - 81.3
   * - Input noise at 100 kHz (nV/rtHz)
     - 18.07
     - 18.07
     - 16.19
     - 16.19
     - 18.50
     - 18.50
   * - Offset sigma at mid-supply (mV)
     - 1.19
     - 1.34
     - 1.16
     - 1.32
     - 1.17
     - 1.29
   * - Offset sigma at VDD-0.3 V (mV)
     - 1.41
     - 1.43
     - 1.43
     - 1.46
     - 1.39
     - 1.36
   * - Offset shift (mV)
     - 0.063
     - 0.063
     - 0.030
     - 0.030
     - 0.199
     - 0.199
   * - Supply current at mid-supply (mA)
     - 0.584
     - 0.584
     - 0.406
     - 0.406
     - 0.811
     - 0.811
   * - Wake-up (us)
     - 0.213
     - 0.211
     - 0.252
     - 0.248
     - 0.186
     - 0.184
   * - Bias start-up (us)
     - 1.260
     - 1.745
     - 1.416
     - 2.156
     - 0.678
     - 0.654

The top-level wiring costs 0.4 deg to 0.6 deg of phase margin at every
corner at mid-supply and VDD-0.3 V, and 0.5 deg to 0.7 deg at the worst
point of the sweep (62.5 deg at ff_hot, vicm 2.3 V). Read from the macro's
extraction less its leaves', the wires add 19 fF to each folding node,
9 fF to gp, 12 fF to gn, 16 fF to out and 7 fF to each of pd1 and nd1,
12 fF to 27 fF to each bias line with its shields (20 fF estimated) and
42 fF and 59 fF to pdx_b and pdx (30 fF estimated). The unity-gain
frequency, the gain, the noise and the offset shift move by less than
0.2%. The folding-node pairs
run side by side on one layer over one span, and their top-level parts
differ by 0.02 fF (fp1 19.26 fF, fp2 19.28 fF, fn1 19.21 fF, fn2 19.19 fF,
read from the macro's extraction less its leaves'). The whole nets differ
by 2.7% (fp) and 0.5% (fn), as the leaves' own drawings already did.

The offset sigma at mid-supply rises by 0.12 mV to 0.16 mV. Its 30 samples
draw the same fixed seeds, but the flat netlist lists its devices in
Magic's order, so each device takes other draws than in run O. The change
is about one standard error of a 30-sample sigma (13%), and the model
reads 1.34 mV to 1.40 mV at the same corners (run T, model). No other
cause was looked for. The start-up takes 0.5 us longer at tt and 0.74 us
longer at ss_cold, because the bias now charges the real gates of every
stage and the bias lines' wiring, where the old bench lumped them. It keeps
2.8 us to its row at ss_cold.

The supply drop along the straps was estimated by hand from the kit's
process specification (Metal4 and Metal5 88 mOhm/sq, TopMetal1 18 mOhm/sq,
0.4 mA for each of Via1 to Via4, 2 mA/um for Metal4 and Metal5). The output
stage's highest current, about 0.7 mA at ff_hot with the load's, flows in
its own two vdd straps (Metal4, 2 um wide, 56 um long, 1.2 Ohm together)
and two vss straps (Metal5, 2 um wide, 5 um long, 0.12 Ohm together). The
metal drops about 0.9 mV on vdd and 0.1 mV on vss and carries less than a
tenth of its current limit. Each strap lands with two vias a layer, so the
four of each supply carry 0.7 mA against their 1.6 mA limit, and two
TopVia1 (1.4 mA each) join each strap to its stripe. That drop sits in the
output stage's own supply and reaches no other block. The only metal that
the output stage shares with the input stage and the bias is the TopMetal1
pin stripe, 3 um wide. Fed from its far end, the stripe between the output
stage's straps and the input stage's carries the output current over about
180 um, 1.1 Ohm, so the input stage's supply moves by at most 0.8 mV
against the pin, and by 0.16 mV when the load current swings by 150 uA.
The bias, fed from the same stripe between them, sees less, and a chip grid
that drops vias along the stripe removes most of it. The supply rejection
is not characterised yet, so what such a move does to the offset was not
computed.

25 Crossings on the macro
=========================

``make crossings`` ran again at commit 9a91d44 (run X, 5 min 11 s on 8
cores, the benches side by side), with the whole-amplifier benches on the
macro's extraction and each block bench in its leaf's own configuration
with the crossing corners added. Every row those benches feed is met at
every crossing, as the next table shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Unity-gain frequency (MHz)
     - 20.89
     - 29.86
     - 30.21
     - 19.92
   * - Phase margin, three common modes, worst (deg)
     - 70.8
     - 63.6
     - 65.8
     - 72.7
   * - Worst phase margin of the sweep (deg)
     - 70.4
     - 61.9
     - 64.7
     - 71.0
   * - Open-loop gain (dB)
     - 91.4
     - 82.2
     - 98.1
     - 82.1
   * - Offset shift (mV)
     - 0.063
     - 0.196
     - 0.050
     - 0.166
   * - Follower settled error (mV)
     - 0.102
     - 0.357
     - 0.054
     - 0.599
   * - Wake-up (us)
     - 0.218
     - 0.171
     - 0.194
     - 0.252
   * - Bias start-up in the macro (us)
     - 2.528
     - 1.381
     - 2.281
     - 0.693
   * - Bias block supply current (uA)
     - 27.7
     - 34.2
     - 23.6
     - 27.9
   * - Summed pair gm, highest over lowest
     - 1.122
     - 1.137
     - 1.121
     - 1.034
   * - Summing stage current (uA)
     - 147.4
     - 180.6
     - 123.1
     - 149.1
   * - Output stage quiescent current (uA)
     - 338.1
     - 452.5
     - 299.8
     - 435.3

The lowest phase margin of any crossing, 61.9 deg at ff_hot_low inside the
steering transition, lies 0.7 deg below run L's 62.6 deg, the same step as
at the sign-off corners (section 24). The start-up at ss_hot_low, 2.53 us,
is the slowest of any corner and keeps 2.5 us to the row's 5 us. The block
figures lie within 2% of run L's. Run L ran the block benches with the
other four leaves extracted, while each leaf's own configuration holds its
neighbours as schematics. No crossing is added as a row.

26 Supply current and unity-gain frequency at every corner
==========================================================

With the output held at mid-supply by the offset bench's servo, the macro
drew 0.811 mA at ff_hot with the input at mid-supply and 0.945 mA where the
NMOS pair conducts (run T). In a follower the unity-gain frequency fell to
14.6 MHz at ss_cold with the input at VDD-0.1 V and to 15.1 MHz at ff_hot
with the input at 0.1 V. Three changes were made in turn, and each was
judged at the three corners before the next. Runs L0 to L3 are ``signoff
sim --schematic`` of pmsweep, ac and the offset bench (the latter with the
schematic's net names) on the schematic netlists of commit 0c17e0e, with
each step's changes added to the ones before it, all of 2026-12-25. The
schematic reads the supply current within 1% of the macro's extraction and
the phase margin about 1.5 deg higher. The steps are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
   * - L0
     - none, the circuit of run T
   * - L1
     - return at an eighth of the tail (MN4c two units, MPD one unit, MPR1
       and MPR2 four units each), steering mirror MN3 to MN4 1:1
   * - L2
     - Miller capacitors 1.4 pF, zero resistors 2.7 kOhm (1.5u x 15.5u)
   * - L3
     - class-AB stacks from 10 uA to 7.9 uA (MPAB 9.5u/2u, MNAB 3.2u/2u)

The figures after each step are given in the next table. The supply current
is the highest of the servo sweep from -0.1 V to VDD+0.1 V, and the sweep
figures cover the follower from 0.1 V to VDD-0.1 V.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Supply current (mA)
     - Worst phase margin of the sweep (deg)
     - Lowest unity-gain frequency of the sweep (MHz)
     - Unity-gain frequency at mid-supply (MHz)
     - Open-loop gain (dB)
   * - L0
     - tt
     - 0.678
     - 70.1
     - 15.42 at 2.9 V
     - 23.18
     - 92.9
   * - L0
     - ss_cold
     - 0.468
     - 74.6
     - 14.56 at 2.6 V
     - 19.86
     - 99.4
   * - L0
     - ff_hot
     - 0.938
     - 64.0
     - 15.11 at 0.1 V
     - 27.00
     - 81.0
   * - L1
     - tt
     - 0.638
     - 69.1
     - 16.13 at 2.9 V
     - 23.19
     - 92.9
   * - L1
     - ss_cold
     - 0.440
     - 73.9
     - 15.23 at 2.6 V
     - 19.93
     - 99.4
   * - L1
     - ff_hot
     - 0.885
     - 62.7
     - 15.11 at 0.1 V
     - 27.00
     - 81.0
   * - L2
     - tt
     - 0.638
     - 80.6
     - 19.43 at 2.9 V
     - 31.03
     - 92.9
   * - L2
     - ss_cold
     - 0.440
     - 86.8
     - 18.85 at 2.6 V
     - 27.23
     - 99.4
   * - L2
     - ff_hot
     - 0.885
     - 72.5
     - 17.50 at 0.1 V
     - 35.15
     - 81.0
   * - L3
     - tt
     - 0.520
     - 76.1
     - 20.81 at 2.9 V
     - 29.54
     - 90.3
   * - L3
     - ss_cold
     - 0.360
     - 82.3
     - 19.56 at 2.6 V
     - 25.90
     - 97.8
   * - L3
     - ff_hot
     - 0.717
     - 68.0
     - 19.31 at 0.1 V
     - 33.50
     - 76.5

The return (review case R11) fed each top folding node from a reference
branch that carried the whole steered tail. MN4c now carries an eighth of
it and MPR1 and MPR2 copy MPD four times each, so half the tail still
enters each folding node and the summing branches keep their current. Where
the NMOS pair conducts this saves 40 uA at tt and 53 uA at ff_hot. The
steering mirror went from 15:16 to 1:1 in the same step. The NMOS side's
unity-gain frequency read 4% below the PMOS side's at tt and 8.5% below at
ss_cold (L0), and the NMOS pair alone meets the upper end of the follower
range. With MN3 and MN4 equal the return is an exact eighth with four-unit
copies. Run AA reads the NMOS side 1.7% below the PMOS side at tt, 9.4%
below at ss_cold and 3.5% above at ff_hot.

The second step moved the Miller zero from about 130 MHz to about 50 MHz,
near the output pole, where it takes back most of that pole's phase and
lifts the loop gain at the crossover. It added 9 deg to 13 deg to the
sweep's worst phase margin and raised the unity-gain frequency by a third
at every corner. The capacitors went from 1.6 pF to 1.4 pF, which raises the
unity-gain frequency at the hot crossings, where the ends of the follower
range are lowest (section 29). A 20 mV step in a follower settles to 0.1% in 41 ns at
ff_hot and 61 ns at ss_cold after all three steps, against 38 ns and 56 ns
before (a step deck on the schematic, outside CI). At ss_cold the phase margin at mid-supply
reads about 90 deg, because the zero then lies below the crossover.

The third step spent that phase margin on current. The class-AB stacks set
the output pair's quiescent current through the replicas, and a fifth less
stack current cut it by about a third (the output stage's block bench reads
251 uA at tt against 367 uA before). The supply current fell by 168 uA at
ff_hot, the worst sweep phase margin by 4.5 deg and the gain at ff_hot by
4.5 dB. A stack of 7.5 uA or less took the gain at ff_hot below 75.7 dB,
half of that row's margin, so the stacks stop at 7.9 uA.

On the whole macro's extraction (run AA, ``signoff run
signoff/jerra.toml`` at commit 4c0ece4, SIGNOFF PASS) the supply current of
the sweep reads 0.525 mA at tt, 0.364 mA at ss_cold and 0.723 mA at ff_hot,
the sweep's worst phase margin 66.2 deg at ff_hot, and its lowest
unity-gain frequency 19.1 MHz at ff_hot with the input at 0.1 V. Every row
of the specification keeps more than half of its margin, as the next table
shows against run T.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Run T, worst
     - Run AA, worst
   * - Unity-gain frequency
     - >= 15 MHz
     - 19.83 MHz
     - 25.95 MHz
   * - Phase margin at three common modes
     - >= 55 deg
     - 65.4 deg
     - 70.4 deg
   * - Open-loop gain
     - >= 70 dB
     - 81.3 dB
     - 76.7 dB
   * - Systematic offset shift
     - <= 1.5 mV
     - 0.199 mV
     - 0.204 mV
   * - Offset sigma, mid-supply
     - <= 3 mV
     - 1.34 mV
     - 1.24 mV
   * - Offset sigma, NMOS pair alone
     - <= 3 mV
     - 1.46 mV
     - 1.65 mV
   * - Wake-up
     - <= 2 us
     - 0.248 us
     - 0.246 us
   * - Supply current at tt
     - <= 0.8 mA
     - 0.584 mA
     - 0.465 mA
   * - Model unity-gain frequency error
     - <= 10%
     - 1.00%
     - 1.63%
   * - Follower settled error
     - <= 5 mV
     - 0.419 mV
     - 0.699 mV
   * - Follower tracking error
     - <= 5 mV
     - 1.13 mV
     - 0.96 mV
   * - Output leakage in power-down
     - <= 100 nA
     - 5.04 nA
     - 5.04 nA
   * - Bias start-up
     - <= 5 us
     - 2.16 us
     - 2.16 us
   * - Input noise at 100 kHz (stretch)
     - <= 20 nV/rtHz
     - 18.50 nV/rtHz
     - 18.51 nV/rtHz
   * - Power-down supply current (stretch)
     - <= 1 uA
     - 0.0142 uA
     - 0.0135 uA

The offset sigma of the NMOS pair alone rose from 1.46 mV to 1.65 mV. MPR1
and MPR2 shrank from 25 um to 20 um, which raises their own share by about
a tenth, and the redrawn input stage hands the fixed-seed draws to other
devices of the flat netlist. The rise is about one standard error of a
30-sample sigma (13%), and no other cause was looked for.

27 Unity-gain frequency at the ends of the follower range
=========================================================

The cause was taken from the operating points of a follower on the
schematic netlists of commit 0c17e0e, before any device was resized (a
follower deck printing the output devices' operating points, outside CI).
The next table lists them with the same points after the changes of
section 26.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, vicm 2.6 V, before
     - ss_cold, vicm 2.6 V, after
     - ff_hot, vicm 0.1 V, before
     - ff_hot, vicm 0.1 V, after
   * - Load current (uA)
     - 125, sourced
     - 125, sourced
     - 170, sunk
     - 170, sunk
   * - Current of the device at the rail (uA)
     - 318 (MPO)
     - 246 (MPO)
     - 487 (MNO)
     - 376 (MNO)
   * - Its transconductance (mS)
     - 2.53
     - 2.28
     - 2.13
     - 2.02
   * - Its output conductance (mS)
     - 1.32
     - 0.88
     - 3.28
     - 2.31
   * - Current of the other device (uA)
     - 192 (MNO)
     - 121 (MNO)
     - 316 (MPO)
     - 205 (MPO)
   * - Input pair transconductance (mS)
     - 0.449
     - 0.470
     - 0.574
     - 0.574
   * - Unity-gain frequency (MHz)
     - 14.56
     - 19.56
     - 15.11
     - 19.31

With 10 kOhm to mid-supply, an output 0.1 V from a rail carries 125 uA at
ss_cold and 170 uA at ff_hot, and the class-AB control holds the other
device at 60% to 80% of its quiescent current, so the device at the rail
carries both with only 0.1 V across it. It sits deep in triode, and its
output conductance reaches half its transconductance at ss_cold and
exceeds it at ff_hot. Above the dominant pole the loop gain is
gm1/(s Cc) times gm_o/(gm_o + g_o + s C_L'), so the added g_o cut the
crossover by a quarter at ss_cold and by 44% at ff_hot. The input pairs
were not at fault, since their transconductance equals that at
mid-supply.

The changes of section 26 repair it. A lower quiescent current leaves the
device at the rail less current and a smaller output conductance, and the
zero near the output pole lifts the loop gain at the crossover. Output
devices 1.3 and 1.5 times wider at the same current (replicas scaled
alike) lifted the lowest unity-gain frequency by a further 0.8 to 2.4 MHz,
but cost 1.8 to 2.8 dB of gain at ff_hot, more than the gain row could
spare, and were not kept. Run AA
reads 21.0 MHz, 19.7 MHz and 19.1 MHz as the lowest unity-gain frequency of
the sweep at tt, ss_cold and ff_hot.

28 A flatter reference current, not built
=========================================

A current set by rsil was planned for the output stage and the summing
branches, since the weak-inversion core's unit current rises about 1.3
times from tt to ff_hot. benches/resistors.sp sweeps a 20-square rsil,
rppd and rhigh from -40 C to 85 C and runs .noise on rsil and rppd
(``signoff sim benches/curves.toml resistors``, run AE). The results are
listed below.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Temperature coefficient, -40 C to 85 C (ppm/K)
     - At bcs against typical, 25 C
     - Noise at 10 Hz over sqrt(4kTR), 27 C
   * - rsil
     - +3117
     - -13.1%
     - 1.000
   * - rppd
     - +151
     - -9.9%
     - 1.000
   * - rhigh
     - -2308
     - -24.9%
     - not run

The coefficient of rsil acts in ngspice and the resistor makes its thermal
noise. A PTAT voltage over rsil stays within 1% from 27 C to 85 C, but the
bcs spread leaves it 15% high at ff_hot against 32% for the core's unit
current, so it would have cut the output quiescent current at ff_hot by
about an eighth. Copying the core's PTAT voltage onto rsil needs an
amplifier of its own, and a twin of MN2 on the core's gate line with rsil
in its source follows the logarithm of the current ratio and flattens the
current by only about 8% at ff_hot (hand estimate). After the three steps
of section 26 the supply current keeps 77 uA below its budget at ff_hot,
so no fifth bias line was added, which every channel of the dual would
also have to rebuild and park.

29 Crossings after the margins work
===================================

``make crossings`` ran at commit be2e896 (run AC, 5 min 51 s with four jobs
side by side), with the whole-amplifier benches on the macro's extraction
and each block bench in its leaf's own configuration with the crossing
corners added. Every row is met at every crossing, as the next table shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Unity-gain frequency (MHz)
     - 27.80
     - 37.53
     - 38.61
     - 26.14
   * - Phase margin, three common modes, worst (deg)
     - 77.4
     - 67.9
     - 70.7
     - 81.2
   * - Worst phase margin of the sweep (deg)
     - 76.7
     - 65.2
     - 68.8
     - 77.6
   * - Lowest unity-gain frequency of the sweep (MHz)
     - 15.44
     - 20.13
     - 26.02
     - 15.12
   * - Supply current of the servo sweep (mA)
     - 0.520
     - 0.666
     - 0.450
     - 0.592
   * - Open-loop gain (dB)
     - 87.3
     - 77.4
     - 96.8
     - 76.6
   * - Offset shift (mV)
     - 0.050
     - 0.199
     - 0.059
     - 0.354
   * - Follower settled error (mV)
     - 0.208
     - 0.733
     - 0.065
     - 1.109
   * - Wake-up (us)
     - 0.214
     - 0.162
     - 0.189
     - 0.260
   * - Bias start-up in the macro (us)
     - 2.532
     - 1.376
     - 2.258
     - 0.698
   * - Bias block supply current (uA)
     - 27.7
     - 34.2
     - 23.6
     - 27.9
   * - Summed pair gm, highest over lowest
     - 1.138
     - 1.158
     - 1.127
     - 1.082
   * - Summing stage current (uA)
     - 143.8
     - 176.0
     - 120.2
     - 145.2
   * - Output stage quiescent current (uA)
     - 229.2
     - 307.7
     - 204.5
     - 298.9

The hot crossings now hold the lowest unity-gain frequency of the follower
sweep, 15.1 MHz at ff_hot_wcs and 15.4 MHz at ss_hot_low, both with the
output 0.1 V above vss. There the output devices have the least mobility
and the passives the most resistance and capacitance, and their margin is
under 3%. The earlier circuit read 11.7 MHz and 12.0 MHz there, on its
schematic (L0 at those crossings). The
lowest phase margin of any crossing, 65.2 deg at ff_hot_low, keeps 5 deg
above the 60 deg budget.

30 The bias split into a shared core and a channel's bias
=========================================================

jerra_bias drove vbp, vbpc, vbn and vbnc as voltages to every gate of the
channel and parked them itself, so one bias could not serve two channels
(design review, section 7, cases D1 and D2). The bias is now two leaves.
jerra_bias keeps the beta-multiplier core (MN1, MN2, R1, the cascodes MN1C
and MN2C, MP1 and MP2), its start-up (MP5, MN5, MN6, MN7) and its own
power-down switches (MP8, MP11, MN8, MN9), and only its PMOS gate line
pcore leaves it. jerra_channel_bias takes one copy of Iu from pcore with
MP3 (6u/2u, twice MP1), switched in its drain by MP3S (1u/0.5u, under
10 mV at Iu), rebuilds vbn and vbnc with MN3 and R3 and vbp and vbpc with
MP4, R4, MN4C and MN4 at the sizes that jerra_bias used, and parks the four
lines at their rails with MP9, MP10, MN10 and MN11. With its channel
asleep every current of the channel stops while the core runs on. Jerra
holds one core and one channel's bias.

Run AH is ``signoff run signoff/jerra.toml`` at commit 132401e of
2026-12-25 (16.5 minutes, verdict SIGNOFF PASS, three faults caught), and
run AI the six leaves' and the macro's own configurations at the same
commit, each with the verdict SIGNOFF PASS. Both simulate the drawn
leaves, run AH the whole macro's extraction with the core's fingers joined.

The start-up's sense device
---------------------------

MN5 sensed the core current on vbn (4u/2u, twice Iu when the bias ran).
vbn now lives in the channel's bias, and a core must start whether or not
a channel is awake, so MN5 is two of the core's 5u/1u units on ncore, the
core's own gate line. It carries Iu/4 when the core runs, four times the
0.24 uA pull-up MP5 at ss_cold, so sense falls and the injector lets go
once the core runs. The planted dead start-up (the injector's gate on vss)
was re-taken on the new schematic and drawing. It fails the core's own
supply-current row in run AI and the wake-up and start-up rows in run AH.

jerra_bias.toml also holds a start-up row of its own, bias_startup, since
the core now starts alone at every release of pd: the core and the
channel's lines it feeds within 2% of their running levels, at most the
specification's 5 us for the bias start-up. A core that never starts
prints no time, so the row fails. Run AN (``signoff run
signoff/jerra_bias.toml`` at commit 1a6191a) reads 0.180, 0.190 and
0.171 us at tt, ss_cold and ff_hot on the extracted core.

The start-up became faster. Run AH reads 0.292, 0.372 and 0.192 us at tt,
ss_cold and ff_hot, where run AA read 1.750, 2.156 and 0.656 us. The
start-up bench was run once more at tt on this commit and on commit
505d699, with the last unsettled time of each of its conditions printed
(``signoff sim`` of a copy of benches/startup.sp, not kept). After the
100 ns supply step the core's branch now passes 0.25 uA 0.19 us after the
step, where it took 1.58 us, and the injector peaks at 3.9 uA and falls
under 50 nA after 0.21 us, where it peaked at 0.57 uA and fell under 50 nA
after 1.15 us. The old sense device, on vbn behind MP3 and MN3, was one
block away from the core. Why the injector now fires harder was not
traced further.

The core's supply-current row
-----------------------------

The block row bias_supply read the whole old bias (18.8 to 34.6 uA in run
AB) against 15 uA to 45 uA. The core alone draws Iu through MP1 and MP2
and the pull-up, 5.55 uA at tt, 4.02 uA at ss_cold and 7.36 uA at ff_hot
(run AI, the extracted core beside the schematic channel's bias). Iu
follows n UT ln K / R, so it rises with temperature and with the fast
resistor. The row now holds 3 uA to 10 uA. Half the typical current
(2.8 uA) and twice it (11.1 uA) fall outside, as do half at ss_cold
(2.0 uA) and twice at ff_hot (14.7 uA). The corner spread is 1.8 times,
so no range can also catch twice the current at ss_cold (8.0 uA) or half
at ff_hot (3.7 uA).

The channel's bias asleep beside a running core
-----------------------------------------------

benches/blocks/channel_bias.sp runs the core on its own supply and the
channel's bias with the channel's stages on another, the channel asleep
for the first 3 us. jerra_channel_bias.toml holds its row sleep_current,
the channel's own supply current while asleep at 85 C, at most 1 uA. Run
AI reads the figures below on the extracted channel's bias.

.. list-table::
   :header-rows: 1

   * - Figure (85 C)
     - tt
     - ss_cold
     - ff_hot
   * - Channel asleep, its own supply current (uA)
     - 0.0020
     - 0.0011
     - 0.0078
   * - Core current meanwhile (uA)
     - 6.45
     - 5.77
     - 7.36
   * - Channel running, its own supply current (uA)
     - 529
     - 483
     - 633
   * - Lines settled after pd falls (us)
     - 0.187
     - 0.216
     - 0.168

The case D1 of the review, a running channel disturbed by the other's
wake and sleep, needs the second channel and comes with the dual.

Against the margins work
------------------------

Run AH against run AA, the margins work's sign-off, at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt AA
     - tt AH
     - ss_cold AA
     - ss_cold AH
     - ff_hot AA
     - ff_hot AH
   * - Unity-gain frequency (MHz)
     - 29.48
     - 29.47
     - 25.95
     - 25.94
     - 33.48
     - 33.46
   * - Phase margin, vicm 0.3 V (deg)
     - 87.36
     - 87.32
     - 94.27
     - 94.25
     - 80.35
     - 80.25
   * - Phase margin, mid-supply (deg)
     - 85.77
     - 85.72
     - 89.53
     - 89.51
     - 79.94
     - 79.82
   * - Phase margin, VDD-0.3 V (deg)
     - 77.17
     - 77.13
     - 82.33
     - 82.29
     - 70.39
     - 70.31
   * - Supply current, output at mid-supply (mA)
     - 0.465
     - 0.464
     - 0.323
     - 0.323
     - 0.642
     - 0.641
   * - Supply current of the servo sweep (mA)
     - 0.525
     - 0.524
     - 0.364
     - 0.364
     - 0.723
     - 0.722
   * - Lowest unity-gain frequency of the sweep (MHz)
     - 21.04
     - 21.03
     - 19.70
     - 19.69
     - 19.12
     - 19.12
   * - Worst phase margin of the sweep (deg)
     - 74.77
     - 74.70
     - 80.72
     - 80.67
     - 66.17
     - 66.12
   * - Wake-up (us)
     - 0.211
     - 0.226
     - 0.246
     - 0.252
     - 0.192
     - 0.205

The unity-gain frequency, the phase margin and the supply current lie
within 0.2% of run AA at every corner, well inside the 2% that the split
was held to. The channel's lines come from the same devices at the same
sizes, and MP3S sits in MP3's drain, so it moves no current. Before any
drawing, ``signoff sim --schematic`` of ac at tt read 29.551 MHz and
87.47 deg at mid-supply on the split schematic, against 29.538 MHz and
87.49 deg on commit 505d699. The wake-up is 6 to 15 ns slower, with the
channel's copy and its drain switch between the core and the lines; no
other cause was looked for.

The offset sigmas moved: 1.28 mV to 1.34 mV at mid-supply against 1.16 mV
to 1.24 mV, 1.34 mV to 1.36 mV for the PMOS pair alone against 1.15 mV to
1.24 mV, and 1.51 mV to 1.58 mV for the NMOS pair alone against 1.57 mV to
1.65 mV. The joined core is one draw for each device, but the channel's
bias keeps a draw for each finger, and the flat netlist lists the devices
in a new order, so every device takes other fixed-seed draws than in run
AA. The moves lie within about one standard error of a 30-sample sigma
(13%), and no other cause was looked for.

The drawing
-----------

The core is redrawn alone, 113 um x 34.3 um where the old bias took
113 um x 63.6 um. MN1 and MN2 stay common-centroid over two rows. One
small NMOS row beside them holds the switches MN8 and MN9, the cascodes
MN1C and MN2C between dummies, MN5 as two core units, the injector MN6 and
its switch MN7. MP1 and MP2 sit between dummies in one row above with the
PMOS switches at its ends, the pull-up MP5 runs along the top and R1 along
the foot. Its farthest N+ point from a tie is 15.65 um (run AI),
under the 20 um of LU.b. jerra_channel_bias is 51 um x 29.6 um, with MP3
at the centre of the six MP4 units, the vbn mirror, MN4C and the park
switches in one NMOS row, R3 and R4 on their side below, and a Metal3
strap on every signal port; its farthest N+ point is 9.4 um.

layout/jerra.py places the core and the channel's bias side by side on
one foot above the input and summing stages. The channel's lines drop
straight down on Metal5 onto the channel's Metal4 tracks, which grew to
the right to meet them, and pcore runs 46 um on Metal4 between two vss
shields tied to the core's substrate ring. The macro is 236 um x 142.8 um
(0.0337 mm2, from 0.0399 mm2).

The first placement shorted vdd to vss in LVS. The lower vss shield of
pcore ran 0.15 um into the Metal4 pad of the channel's bias's vdd strap
stack on its n-well ring. pcore and its shields moved 1.5 um up. The macro
then passed DRC and LVS, and its configuration passed in run AI with both
layout faults caught, after the two patches of jerra.py were re-taken on
the moved lines.

31 Crossings after the split
============================

``make crossings`` ran at commit 132401e (run AJ, 9 min 44 s with four jobs
side by side, beside other runs), with the whole-amplifier benches on the
macro's extraction and each block bench in its leaf's own configuration
with the crossing corners added, the channel's bias among them. Every row
is met at every crossing, as the next table shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Unity-gain frequency (MHz)
     - 27.77
     - 37.44
     - 38.54
     - 26.13
   * - Phase margin, three common modes, worst (deg)
     - 77.3
     - 67.8
     - 70.6
     - 81.1
   * - Worst phase margin of the sweep (deg)
     - 76.6
     - 65.1
     - 68.8
     - 77.5
   * - Lowest unity-gain frequency of the sweep (MHz)
     - 15.44
     - 20.13
     - 26.00
     - 15.12
   * - Supply current of the servo sweep (mA)
     - 0.520
     - 0.665
     - 0.450
     - 0.592
   * - Open-loop gain (dB)
     - 87.3
     - 77.4
     - 96.8
     - 76.6
   * - Offset shift (mV)
     - 0.050
     - 0.200
     - 0.059
     - 0.352
   * - Follower settled error (mV)
     - 0.206
     - 0.730
     - 0.065
     - 1.105
   * - Wake-up (us)
     - 0.257
     - 0.212
     - 0.204
     - 0.272
   * - Bias start-up in the macro (us)
     - 0.379
     - 0.329
     - 0.327
     - 0.201
   * - Bias core supply current (uA)
     - 5.77
     - 7.18
     - 5.03
     - 5.93
   * - Channel asleep, its own supply current at 85 C (uA)
     - 0.0011
     - 0.0049
     - 0.0011
     - 0.0078
   * - Summed pair gm, highest over lowest
     - 1.138
     - 1.158
     - 1.127
     - 1.082
   * - Summing stage current (uA)
     - 143.7
     - 175.8
     - 120.0
     - 145.0
   * - Output stage quiescent current (uA)
     - 229.1
     - 307.5
     - 204.4
     - 298.7

Every other figure of the amplifier lies within 1% of run AC's (section
29), but for two. The bias start-up is faster, as at the sign-off corners
(section 30). The wake-up is 12 ns to 50 ns slower, the most at the two
crossings at 85 C and 2.7 V (0.257 us against 0.214 us at ss_hot_low,
0.212 us against 0.162 us at ff_hot_low), and keeps under an eighth of its
2 us row; no cause was looked for. The lowest unity-gain frequency of the
follower sweep is still 15.1 MHz at ff_hot_wcs, and the lowest phase
margin of any crossing 65.1 deg at ff_hot_low. The core's current keeps
inside its 3 uA to 10 uA at every crossing.

32 A quiet shared bias line
===========================

In the dual, both channels' copies of Iu hang on the core's gate line
pcore, and one channel may wake or sleep while the other runs (design
review, section 8, case D6). While its channel slept, the copy MP3 of
section 30 kept its gate on pcore with MP3S holding its drain at vdd, so it
rested in triode with its channel formed. When MP3S closed, MP3 entered
saturation, and the change of its gate charge landed on pcore. The budget
is 2 mV on pcore at a wake and at a sleep (architecture, section 14), and
the copy must still stop while its channel sleeps, for the sleeping
channel's 1 uA row.

benches/blocks/channel_bias.sp now sleeps the channel again at 6 us and
prints the largest excursion of pcore from its level before each edge,
from 10 ns before the edge to 1 us after it. That is twice the 500 ns
first planned, because the new copy switch takes up to 1 us to turn
over. jerra_channel_bias.toml holds both figures at 2 mV at the three
corners (rows pcore_step_wake and pcore_step_sleep). On the landed leaf's
extraction the review read 38, 29 and 49 mV at a wake and 35, 29 and
44 mV at a sleep at tt, ss_cold and ff_hot (case D6). ``signoff sim`` of
the bench with the sleep edge on commit 50306ab, tt at 85 C, read 43.5 and
38.9 mV on the extraction and 52.7 and 42.2 mV on the schematic.

Where the charge comes from
---------------------------

A deck with MP3 alone, its gate on an ideal 2.0 V source at tt and its
drain switched from vdd onto a resistor at its running voltage, gives the
charge that the source delivers at a wake (``ngspice -b``, not kept). It
grows with the gate area, about 0.43 fC per um2, and hardly with the drain
swing: 5.2 fC for 6u/2u, 2.7 fC for 3u/2u, 0.9 fC for 1u/2u and 6.5 fC for
3u/6u. A cascode that held the drain swing to 0.6 V cut the 3u/2u charge
only from 2.7 fC to 2.2 fC, so the channel charge of the triode to
saturation change dominates, not the overlap. The step of 52.7 mV from
5.2 fC puts about 0.1 pF on pcore, and pcore's impedance, the core's
diode inside its own loop, let the step fall below 5 mV after some 30 ns.

The routes tried
----------------

Every route was first tried on the schematic, ``signoff sim --schematic``
of the channel's block bench and of Jerra's wake-up bench, run folders
under a scratch folder, not kept. The figures are the wake and sleep
steps at tt and ff_hot and Jerra's wake-up at tt. The added area counts
the capacitors and resistors only.

.. list-table::
   :header-rows: 1

   * - Route
     - Step at a wake / sleep, tt (mV)
     - Step at a wake / sleep, ff_hot (mV)
     - Wake-up, tt (us)
     - Added area (um2)
   * - 1 pF of cap_cmim on pcore, copy as landed
     - 5.3 / 5.1
     -
     - 0.72
     - 670
   * - Copy halved (3u/2u, MN3 two NU in series, R3 doubled), 2 pF on pcore
     - 1.44 / 1.40
     - 1.86 / 1.82
     - 1.27
     - 1330
   * - Copy halved, 3 pF on pcore
     - 0.98 / 0.96
     - 1.26 / 1.24
     - 1.78
     - 2000
   * - Copy a quarter (1.5u/2u, MN3 0.5u), 1 pF on pcore
     - 1.42 / 1.36
     -
     - 0.76
     - 670
   * - 1 MOhm of rhigh and 1 pF of cap_cmim at the copy's gate, bypassed
       while the core sleeps and 0.5 us after it wakes
     - 0.64 / 0.63
     -
     - 1.49 (3.80 at ss_cold)
     - 1000
   * - A PMOS dummy on pcore with its source and drain on pdx_b, to cancel
       the copy's charge
     - 28 to 38 / 33 to 48
     -
     - 0.20
     - 0
   * - Copy halved, switched on a 0.5 us ramp from the core (built)
     - 0.63 / 0.08
     - 0.88 / 0.12
     - 0.70
     - 256

Capacitance on pcore slows the core's own start after power-down, since
every wake of Jerra starts the core: 1 pF took the wake-up at tt from
0.195 us to 0.72 us, 2 pF to 1.27 us and 3 pF to 1.78 us. The quarter copy missed the channel's current by 12%, its
0.5 um wide NU diode away from the NU units that it mirrors. The isolated
gate must follow pcore when the core wakes, so its capacitor hangs on
pcore through the bypass during the core's start, and after every wake
beside a running core the copy's charge leaves its gate 5 mV off, which
fades with the 1 us time constant, so the 1% settling of the supply
current took 1.49 us at tt and 3.80 us at ss_cold. The bypass also needs
the core's own power-down in every channel's bias. The dummy's charge
came at the edge of pdx_b, in a nanosecond, where the copy's came over
tens of ns, so the excursion only changed its sign.

The switch ramp
---------------

A charge delivered over a time T moves pcore by about Q R / T, where R is
pcore's resistance of some 110 kOhm, the core's loop included, where a
fast charge moves it by Q / 0.1 pF. The built copy is one unit of the
core's MP1 (3u/2u, Iu/2), and its switch MP3S is weak (1u/5u), so that its
current grows over about 1 V of its gate. That gate, ramp, is pulled down
at a wake by four times a 0.2 uA reference, which MPR (0.5u/4u, 1/12 of
MP1) takes from pcore into the diode MNR. MPR and MNR run whenever the
core runs and never change state with the channel, so they put no charge
on pcore. The ramp's 0.38 pF cap_cmim sets about 2 V/us. At a sleep, the
long pull-up MPL (0.3u/20u) lifts the ramp at about 1 uA, through MPK, a
diode matched to MP3S, so that the ramp parks one threshold below vdd,
where MP3S just stops, and the next wake starts at once. MN3 is two NU
units in series at Iu/2 and R3 two 21.5 um segments, so vbn and vbnc keep
their levels. Because the ramp comes from the core's current, it keeps
its speed over the corners.

The drawing
-----------

jerra_channel_bias is redrawn at 51 um x 43.3 um with the ramp capacitor
right of its rings (70.6 um x 43.3 um in all). The first drawing met DRC
and LVS but its extraction read 1.1 to 3.3 mV at a wake and 9.4 to
10.5 mV at a sleep (``signoff run`` of jerra_channel_bias.toml). The
extraction put 0.65 fF between pcore and ramp, where pcore's gate track
of MPR ran beside ramp's, and 0.34 fF between pcore and vbp, whose metal3
straps ran side by side 1 um apart over the whole cell, and vbp jumps 1 V
in a few ns at a sleep. The strap of pcore now stands at the cell's left
end between two vss straps, with MP3 and MPR at the left ends of their
rows, so that pcore's gate tracks run over their own gates only, and the
macro's pcore line lands in the band over the n-well ring, where no
metal2 track runs. The extraction now puts 0.11 fF from ncopy, 0.03 fF
from nref and at most 0.02 fF from any other line of the channel on
pcore.

The macro's pcore line moves to 131.5 um with its vss shields, 30 um long
where it was 46 um, the drop of the core's pdx_b ends at 127 um under it,
and the channel's vdd strap lands on the top of its n-well ring. The macro
grows to 236 um x 151.8 um (0.0358 mm2). The planted cut of the output
stage's vss straps was taken again on the new top level.

The offset bench
----------------

The first run of jerra.toml on the new leaf gave no value for 3 of the
270 offset samples at ss_cold: ngspice stopped on a step too small 0.7 us
after the release of pd, inside the ramp, where the summing stage wakes
in a few ns. MPK first hung from a pull-up that was off while the channel
ran, which left its source floating. With MPK tied to vdd and MPL between
it and the ramp, one sample of 90 still stopped. benches/vos.sp therefore
holds its step to 20 ns, and all 270 samples at ss_cold then ran (``signoff
sim`` of vos at ss_cold). The same sample with the 20 ns step gave
-0.88 mV.

Results
-------

Run AP is ``signoff run signoff/jerra.toml`` and run AQ the seven leaves'
and the macro's own configurations, both by ``make signoff`` at commit
9e6c286 of 2026-12-26, each with the verdict SIGNOFF PASS and every fault
caught. Run AQ reads the figures below on the extracted channel's bias,
the step rows at each corner's own temperature and the rest at 85 C like
section 30's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Step on pcore at a wake (mV)
     - 0.61
     - 0.41
     - 0.77
   * - Step on pcore at a sleep (mV)
     - 0.41
     - 0.40
     - 0.44
   * - Channel asleep, its own supply current, 85 C (uA)
     - 0.278
     - 0.249
     - 0.318
   * - Channel running, its own supply current, 85 C (uA)
     - 524
     - 477
     - 627
   * - Lines settled after pd falls, 85 C (us)
     - 0.850
     - 1.011
     - 0.705

The sleeping channel's current is now the ramp's reference, MPR and MNR,
which runs while the core does, where the landed leaf drew 2 nA to 8 nA.
The lines settle with the ramp, 0.7 us to 1.0 us at 85 C against 0.17 us
to 0.22 us. The core's own start-up row in jerra_bias.toml, whose bench
waits for the channel's lines, reads 0.551 us to 0.625 us against 0.171 us
to 0.190 us (run AN).

Run AP against run AH at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt AH
     - tt AP
     - ss_cold AH
     - ss_cold AP
     - ff_hot AH
     - ff_hot AP
   * - Unity-gain frequency (MHz)
     - 29.47
     - 29.22
     - 25.94
     - 25.75
     - 33.46
     - 33.11
   * - Phase margin, vicm 0.3 V (deg)
     - 87.32
     - 87.29
     - 94.25
     - 94.22
     - 80.25
     - 80.27
   * - Phase margin, mid-supply (deg)
     - 85.72
     - 85.69
     - 89.51
     - 89.51
     - 79.82
     - 79.83
   * - Phase margin, VDD-0.3 V (deg)
     - 77.13
     - 77.15
     - 82.29
     - 82.28
     - 70.31
     - 70.37
   * - Supply current, output at mid-supply (mA)
     - 0.464
     - 0.460
     - 0.323
     - 0.321
     - 0.641
     - 0.635
   * - Supply current of the servo sweep (mA)
     - 0.524
     - 0.520
     - 0.364
     - 0.361
     - 0.722
     - 0.715
   * - Lowest unity-gain frequency of the sweep (MHz)
     - 21.03
     - 20.92
     - 19.69
     - 19.61
     - 19.12
     - 18.99
   * - Worst phase margin of the sweep (deg)
     - 74.70
     - 74.74
     - 80.67
     - 80.70
     - 66.12
     - 66.23
   * - Wake-up (us)
     - 0.226
     - 0.785
     - 0.252
     - 0.767
     - 0.205
     - 0.690
   * - Bias start-up in the macro (us)
     - 0.292
     - 0.952
     - 0.372
     - 1.198
     - 0.192
     - 0.725

The unity-gain frequency lies 0.7% to 1.0% lower and the supply current
0.7% to 1.0% lower, within the 2% that the change was held to, and the
phase margin moves by less than 0.1 deg. Iu/2 in two NU units in series
sets vbn a little lower than Iu in one, so every NMOS current of the
channel falls by about 1%. The wake-up and the bias start-up are slower
by the ramp and keep more than half of their margins (at most 1.13 us and
2.69 us). The wake is gentler as well. In the wake-up curve at tt (run AR,
``make curves`` at commit a9f4a42) the supply current peaks at 0.57 mA
and the output dips by 158 mV, where they reached 1.9 mA and about 200 mV
in run AL. The offset sigmas read 1.14 mV to 1.49 mV, against 1.28 mV to
1.58 mV, as the fixed-seed draws fell on other devices once more.

33 The power-down join
======================

Jerra dual sleeps its shared core only while both channels sleep, so the
core's pdx and pdx_b come from both channels' buffered power-down
(architecture, section 14). When pda falls as pdb rises, both buffered
inputs can be high together for about half a nanosecond, and a plain NAND
would pulse the core toward power-down (design review, section 8, case
D5). jerra_pdjoin is glitch-free by construction. A NAND of pdxa and pdxb
drives the node run, which stays high while either channel runs. The
starved pull-up MP3 (0.3u/7u) charges slow and a 5u/4u PMOS gate of about
90 fF, and MN3 (1u/0.5u) empties it at once when run rises. Two inverters
then give pdx_b and pdx. The core therefore sleeps some 30 ns to 70 ns
after both channels have gone to sleep and wakes within a few ns of
either channel's release. No static path is left, and the join draws
0.09 nA to 0.22 nA running or asleep.

The figures of this section are run AQ's. benches/blocks/pdjoin.sp drives
the extracted join from two schematic
jerra_powerdown buffers, each switching its own channel's schematic
stages, with 100 Ohm sources and 5 ns edges, into the schematic core and
estimated wire loads. Both channels run, then b sleeps, and five swap pairs
follow with pda leading pdb by 2 ns, 1 ns, 0, -1 ns and -2 ns, so that
both buffered inputs are high together for up to 2.5 ns. The running level
of the core's pdx is read while both channels run, so a join that sleeps
the core with one channel shows the whole supply. signoff/jerra_pdjoin.toml
holds the swap excursion at 0.3 V, the sleep delay from the later buffered
input at 20 ns or more, and the wake delay from the released pd pin, the
channel's own buffer included, at 10 ns or less. The extracted join reads
the figures below, and its area is 675 um2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Swap excursion of the core's pdx (mV)
     - 0.23
     - 0.19
     - 0.28
   * - Sleep delay at -40 C (ns)
     - 36.0
     - 44.7
     - 27.8
   * - Sleep delay at 85 C (ns)
     - 56.1
     - 69.1
     - 43.0
   * - Wake delay (ns)
     - 3.04
     - 3.29
     - 2.68

The planted fault tests/faults/pdjoin_nor.patch draws the NAND as a NOR in
both the schematic and the drawing, so that LVS still matches and the core
sleeps while either channel sleeps. The swap row reads 2.73 V to 3.62 V on
it and fails.

The first sizing, MP3 0.3u/6u with a 4u/4u gate capacitor, gave 28 ns at
ff_hot but 18 ns at ff, 3.6 V and -40 C on the schematic. The starved
PMOS gains more from mobility in the cold than it loses to its threshold,
so ff at -40 C is the shortest sleep delay. MP3 is now 7 um long with a
5u/4u capacitor, and the sleep-delay row runs at -40 C and 85 C at each
corner. DRC first found a 0.35 um metal2 track under the NMOS row (M2.d),
which ended on its strap 0.06 um from its via. The straps were moved so
that every short track is at least 0.5 um long. With the fault, the first
deck found no sleep or wake edge, and the run failed as empty before the
swap figure was judged. The delay measures are now allowed to find
nothing and the deck then prints no delay, so that the swap figure always
catches the fault by its value. The asleep supply current first read
20 nA at ss and 85 C, in a window that started 145 ns after the sleep,
while slow still closed its last millivolts to vdd through MP3. The window
now starts 350 ns after the sleep, where the join draws 0.09 nA.
