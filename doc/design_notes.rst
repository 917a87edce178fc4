====================
Jerra design notes
====================

Each design failure met while building the first circuit is recorded here
with its cause and fix. Run A is ``signoff run signoff/jerra.toml`` on the
schematic netlists of 2026-12-25. Run B is ``make crossings`` of the same
day, also on the schematic. Every other figure names the bench and corner
that made it, run with ``signoff sim`` on the schematic.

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

Run B ran the shortest benches once at the crossings that the
specification's ranges allow, outside CI. No block stopped working and no
row was missed there. The main figures are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - UGF (MHz)
     - Phase margin (deg)
     - Offset shift (mV)
     - Wake-up (us)
     - Follower error (mV)
     - Handover (V)
   * - ss, 85 C, 2.7 V, wcs
     - 17.9
     - 71.9
     - 0.066
     - 0.171
     - 0.103
     - 0.95
   * - ff, 85 C, 2.7 V, bcs
     - 25.6
     - 63.9
     - 0.211
     - 0.137
     - 0.368
     - 0.97
   * - ss, -40 C, 2.7 V, bcs
     - 25.1
     - 65.7
     - 0.053
     - 0.154
     - 0.058
     - 1.12
   * - ff, 85 C, 3.6 V, wcs
     - 19.5
     - 73.0
     - 0.155
     - 0.242
     - 0.594
     - 1.98

The handover is the common mode at which the steering PMOS carries half the
tail (block_input). At 2.7 V and 85 C it lies at 0.95 V, where the NMOS pair
still works because its threshold is lower when hot.
