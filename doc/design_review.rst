=====================
Jerra design review
=====================

1 Plan review
=============

The plan was reviewed before design work by hand calculation only. Each
finding below is stated as the failing case, with its severity, the fix that
the design carries and the run whose printed figure covers it. Run A is
``signoff run signoff/jerra.toml`` on the schematic netlists of 2026-12-25.
Run C is the sign-off of .ci/run of the same day, which runs
signoff/jerra_input.toml on the drawn input core and signoff/jerra.toml with
the extracted jerra_input in place of its schematic. Run E is ``signoff sim
signoff/jerra.toml model`` at the three corners of the same day. The benches named are
in benches/, and each prints the figure quoted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Tail MPT in a well tied to the pair's common source. Its p+ source at
       vdd forward-biases the well by up to 2 V at vicm 0.3 V, so the junction
       sets the tail current and its parasitic PNP draws supply current.
     - critical
     - MPT, MPS and the PMOS pair share one n-well tied to vdd; every PMOS
       body in jerra_input is vdd.
     - Run A, idd at vicm 0.3 V (idd_vicm_low_ma 0.496 mA at tt) and ac at
       vicm 0.3 V (phase margin 73.6 deg or more). Run C, LVS of the drawn
       jerra_input matches with the body of every PMOS on vdd, through one
       n-well and its ring of ties.
   * - R2
     - No drain room for the PMOS pair at vicm -0.1 V with a source-tied
       well at ff_hot, so the pair goes into triode and the offset shift row
       fails.
     - critical
     - The vdd well lifts the common source, and the folding nodes fn1 and
       fn2 are held near 0.36 V by the NMOS cascode bias.
     - Run A, offset at ff_hot: pair_p_vsd_v 0.85 V with fn at 0.34 V at
       vicm -0.1 V, shift 0.214 mV.
   * - R3
     - Phase margin at ff_hot with vicm at VDD-0.3 V, where the unity-gain
       frequency is highest against the fixed load.
     - critical
     - Output quiescent current about 350 uA at tt (gm_out 7.7 mS), 1 kOhm
       zero resistors that put the Miller zero in the left half-plane, and a
       15:16 steering mirror that matches the two sides' unity-gain
       frequency.
     - Run A, ac at all three vicm and corners: worst 65.8 deg at ff_hot,
       vicm VDD-0.3 V.
   * - R4
     - A wake-up bench that cannot fail, because the load holds the
       follower's output at its final value in power-down.
     - major
     - The wake-up time is the latest of out within 0.1%, supply current
       within 1% and gp and gn within 10 mV, each against an awake
       reference run (see S1).
     - Run A, wakeup prints t_out_us, t_idd_us, t_gp_us and t_gn_us (worst
       0.223 us at ss_cold); fault dead_startup fails it.
   * - R5
     - A start-up keyed to the bias voltages either never fires or never
       lets go over 2.7 V to 3.6 V.
     - major
     - A copy of the bias current discharges a weakly pulled-up sense node
       that gates the injector; sense is held high in power-down.
     - Run A, startup prints i_inj_final_na (0.003 nA or less against a core
       branch of 1.9 uA to 3.5 uA) at every corner.
   * - R6
     - Power-down leakage read through the 10 kOhm load, which carries
       150 uA whatever the macro does.
     - major
     - pdcur forces the out pin directly with no load and reads the forcing
       source.
     - Run A, pdcur: 6.83 nA worst at ff_hot.
   * - R7
     - Bias core in strong inversion while the pairs run in weak inversion,
       spreading the unity-gain frequency by about 1.9 times.
     - major
     - Beta multiplier with K = 8 and its NMOS near weak inversion (gm/ID 21
       and 28). The pairs were widened to gm/ID 20 (see design notes,
       section 2).
     - Run A, ac: 18.1 MHz at ss_cold to 30.8 MHz at ff_hot, a spread of
       1.7 times. The residual is listed in design notes, section 2.
   * - R8
     - Offset sigma close to 3 mV with 40 um2 pairs and a fast mirror.
     - major
     - Both pairs 120 um2, long folding sources and mirror (L = 2 um).
     - Run A, vos with 30 samples: sigma 1.37 mV (tt) to 1.60 mV (ff_hot).
   * - R9
     - Input noise at 100 kHz of 25 to 31 nV/rtHz from the folding stage
       and the mirror's flicker noise.
     - major (stretch row)
     - Wide input pairs, so that every other device's noise is divided by a
       larger gm1, and long current sources.
     - Run A, noise: 18.5 nV/rtHz at tt, 16.4 to 18.5 over the corners.
   * - R10
     - A model that takes the unity-gain frequency as gm1 / (2 pi Cc) reads
       about 13% high at ff_hot.
     - major
     - The model takes the crossover of its full transfer function, with
       the output and mirror poles, the folding-node poles and the Miller
       zero.
     - Run E, model: within 0.74% of the transistors at every corner, where
       gm1 / (2 pi Cc) reads 4.2% to 5.7% high.
   * - R11
     - The summing branches lose half the tail current when the NMOS pair
       takes over, which moves the class-AB current and the output
       quiescent current.
     - minor
     - jerra_input returns half the steered tail into each top folding node
       through an NMOS copy and a PMOS mirror, so the branch current holds.
     - Run A, idd prints the output quiescent current at vicm 0.3 V,
       mid-supply and VDD-0.3 V (275, 346 and 449 uA at tt, the last with
       120 uA of load current at out = 2.7 V).

2 Second review
===============

A second reading of the plan found two more cases, listed below in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The wake-up bench judged all three moments against the record's own
       final values. With a start-up that wakes late or never, the output
       is still held at mid-supply, the supply current is leakage and the
       gates sit at their clamps at the end of the record, so every band is
       met at once and the bench reads about 0 us.
     - major
     - The finals come from a separate follower run that never sees
       power-down, with an operating-point hint on the bias core. A signal
       still outside its band at the end of the record, or a reference that
       still drifts, makes the figure the whole record after the release
       (11 us), which fails the row. The start-up's sense node is held high
       in power-down, so the injector fires at release.
     - Fault dead_startup (tests/faults/dead_startup.patch) turns the
       wakeup row from met to missed at every corner in run A (10.998 us,
       t_out_us 0). tests/test_measure.py holds the known-answer cases.
   * - S2
     - The only sign-off configuration is of kind models on the schematic.
       A drawn jerra_input that swaps fn1 and fn2, or loads the folding
       nodes enough to take the phase margin below 55 deg, would pass.
     - major
     - A configuration of kind analog for jerra_input with the same corners
       and limits, running the binding transistor benches on the whole
       amplifier with the extracted jerra_input in place of its schematic.
     - Run C. signoff/jerra_input.toml (kind analog) passes the kit's DRC
       and LVS on the drawn core, and signoff/jerra.toml runs every bench of
       the whole amplifier with the extracted jerra_input. The planted fault
       crossed_pair_drains, which crosses fn1 and fn2 in the upper PMOS row,
       fails LVS.

3 Bench repairs
===============

The first circuit's runs on the schematic at tt, ss_cold and ff_hot showed
three cases that the benches could not fail on. They are listed below in the
same form. Each covering figure comes from run C, the sign-off of .ci/run
with the extracted jerra_input, and the schematic figures are in the design
notes, sections 9 to 11.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The start-up row was read after a 10 us supply ramp, and the bias
       settles inside the ramp (6.3 us to 9.4 us after it starts), so
       t_start_us read 0 us at every corner and a slow start-up could not
       fail it.
     - major
     - startup also steps the supply from 0 to VDD in 100 ns with the same
       loads and criteria, and t_start_us is the later of the two cases. A
       case that never settles reads its whole 15 us record.
     - Run C, startup, row bias_startup, at every corner: t_start_us 0.860,
       1.226 and 0.821 us at tt, ss_cold and ff_hot from the step case, with
       the ramp case at 0 us. Fault dead_startup_step fails the row.
   * - B2
     - Phase margin inside the steering transition, between the three
       common modes of the phase margin row. Both pairs conduct there, and
       the margin fell to 62.8 deg at ff_hot with vicm 1.9 V, against
       65.9 deg at mid-supply, while the unity-gain frequency peaked at
       30.8 MHz.
     - major
     - pmsweep repeats the ac bench's loop-gain measurement from 0.1 V to
       VDD-0.1 V in 0.1 V steps. A point that loses its operating point or
       its measure fails the sweep.
     - Run C, pmsweep, row phase_margin_sweep (at least 55 deg), at every
       corner: worst 69.4 deg at tt (vicm 1.8 V), 73.9 deg at ss_cold
       (2.2 V) and 63.4 deg at ff_hot (2.3 V), highest unity-gain frequency
       31.1 MHz at ff_hot.
   * - B3
     - Mid-supply lay inside the steering transition at tt and ff_hot and in
       the NMOS region at ss_cold, so the offset sigma row never measured
       the PMOS pair alone, whose offset is the larger.
     - major
     - vos takes vicm as a parameter with mid-supply as its default, and
       rows of the project's own hold the sigma at 0.3 V and VDD-0.3 V to
       3 mV. The VSTEER diode MPV was widened to 3.5u/4u, which places
       mid-supply in the PMOS pair's region at tt (see design notes,
       section 10).
     - Run C, vos with 30 samples, rows offset_sigma_pmos and
       offset_sigma_nmos, at every corner: 1.62, 1.59 and 1.64 mV at 0.3 V
       and 1.90, 1.90 and 1.86 mV at VDD-0.3 V (tt, ss_cold, ff_hot).
       block_input handover_v 1.721, 1.456 and 2.273 V.

4 Review of the drawing of every leaf
=====================================

The plan for drawing the four remaining leaves was reviewed against the
landed netlists, benches and configurations before any of them was drawn.
The cases found there (T1 to T5), the supply-current case of the review of
the drawn input core (R-a) and the case that each drawn block's matching
answers are listed below. Run J is ``signoff run signoff/jerra.toml`` of
2026-12-25 with all five leaves extracted, and run K is the sign-off of
.ci/run on a clean clone of the same day, which gives every configuration
in signoff/ its verdict. Run O repeated run K on a clean clone of commit
577fa73, with the empty places for the dual's switches, and gave the same
figures and verdicts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-a
     - With the output at mid-supply, the supply current rises by about
       0.1 mA where the NMOS pair conducts, because the steered tail is
       mirrored twice more (MN4c and MPD, then MPR1 and MPR2). The tt-only
       row cannot show it.
     - major
     - No circuit change yet. The offset bench, whose servo holds the
       output at mid-supply, prints the highest supply current of its
       common-mode sweep at every corner, and the datasheet states it.
     - Run J, offset: idd_vicm_max_ma 0.684, 0.473 and 0.945 mA at tt,
       ss_cold and ff_hot, each at vicm VDD+0.1 V. Datasheet section 9.3.
   * - T1
     - ac.sp and idd.sp read MPO and MNO, and startup.sp reads MN7 and MN1
       of jerra_bias, by their schematic names, so an extracted block
       leaves ugf, phase_margin, gain, supply_current, bias_startup and
       model_ugf without a value.
     - critical
     - ac.sp no longer reads the output pair. idd and startup run through
       benches/probe.py, which finds each device by its gate and channel
       nets in the netlist being simulated and sums its fingers. The
       start-up release still counts the injector against 1% of MN1's
       current.
     - Run J, every row of signoff/jerra.toml met with five extracted
       leaves. tests/test_probe.py holds a simulation with a known answer
       and the garbled terms.
   * - T2
     - The block benches drive gp from an ideal source, read gm and branch
       currents from device probes and leave neighbours undefined, so no
       block row can be read on an extraction.
     - major
     - Each block bench places the extracted block between the other
       leaves as schematics in a follower at mid-supply, with ammeters on
       the block's own pins. The output stage's ac drive comes from the
       real summing stage.
     - Run K, block rows quiescent_current, summing_current, bias_supply
       and buffer_delay in their own configurations.
   * - T3
     - Per-channel power-down of a dual cannot work, because MPT and the
       top folding sources take vbp with no local switch.
     - major
     - Open. The switches are built with the dual. The input and summing
       drawings keep an empty place for them beside MPT and beside MP3 and
       MP4.
     - Not covered yet. The dual's power-down current of one sleeping
       channel beside a running one will cover it.
   * - T4
     - The class-AB replicas MPD1 and MND1 sat in jerra_summing, so no
       drawing could place them beside MPO and MNO, whose 350 uA they set
       at 1/35.
     - major
     - MPD1 and MND1 moved into jerra_output, with pd1 and nd1 as ports of
       both blocks. Each is one unit at the centre of the MPO or MNO row,
       within its dummies.
     - Run H, every row met on the schematic after the move. Run K, LVS of
       jerra_output and its quiescent_current row.
   * - T5
     - The project's own LU.b and wide-metal measurement ran on jerra_input
       only, so the MNO drains and the 32.7 um Metal5 plates of the Miller
       capacitors were judged by the kit deck alone.
     - major
     - Every configuration of kind analog runs layout/rules.py on its own
       GDS with the rows lub_distance, lub_violations and
       wide_metal_violations.
     - Run K, every configuration of kind analog.
   * - D1
     - The summing stage's mirror MN5 and MN6 and the top sources MP3 and
       MP4 add their mismatch to the input offset.
     - major
     - MP3 and MP4 over two rows (ABBAAB over BAABBA) and MN5 and MN6 over
       two rows with the devices exchanged, so the centroids meet, every
       row ends in dummies, and fn1 and fn2 take turns beside the mirror's
       gate channel.
     - Run K, LVS of jerra_summing and its summing_current row. Run J, the
       offset sigma rows with jerra_summing extracted.
   * - D2
     - A gradient across the output rows moves MPO and MNO away from the
       replicas that set their current.
     - major
     - MPD1 and MND1 are each one unit at position 18 of a 36-unit row, so
       they sit within 0.9 um of the centroid of MPO or MNO.
     - Run K, quiescent_current of jerra_output, 200 uA to 650 uA at every
       corner.
   * - D3
     - A Miller capacitor drawn with its plates swapped puts the bottom
       plate's parasitic on the zero resistor instead of out.
     - major
     - The top plates (cp1, cn1) are joined to the zero resistors over
       TopMetal1 and the bottom plates to out on Metal5.
     - Run K, LVS of jerra_output. The planted fault swapped_miller_plates
       fails it.
   * - D4
     - The K = 8 ratio of the beta multiplier shifts with a gradient across
       MN1 and MN2, which moves every bias current.
     - major
     - MN1 and MN2 are 36 units of 5u/1u over two rows with two MN1 units
       placed symmetrically in each, so both share one centroid.
     - Run K, bias_supply of jerra_bias (15 uA to 45 uA) and LVS. Run J,
       bias_startup with the bias extracted.
   * - D5
     - A power-down buffer too weak for the switch gates of all blocks
       slows the release and the wake-up.
     - minor
     - The two inverters drive the real pdx and pdx_b loads of every block
       in the buffer's bench.
     - Run K, buffer_delay of jerra_powerdown (at most 10 ns).

5 Review of the plan for the macro
==================================

The plan for the placeable macro was reviewed against the landed netlists,
configurations, drawing scripts, benches, fault patches and the sign-off
tool's own pages before the macro was drawn (M1 to M5), and the review of
the drawn leaves left three repairs (R-e, R-f, R-h). They are listed below
with the runs that cover them. Run S is ``signoff run
signoff/jerra_macro.toml``, run T ``signoff run signoff/jerra.toml`` on the
whole macro and run U the five leaves' own configurations, all at commit
2dec4fb of 2026-12-25. Run V is the sign-off of .ci/run on a clean clone
of commit 9a91d44 with an empty HOME, which gave every figure of runs S, T
and U again.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Once jerra.toml lists the macro, its flat extraction leaves no leaf
       subcircuit, so the start-up bench, idd and the model bench, which
       named jerra_bias, jerra_output and the leaf subcircuits, give no
       value, and dead_startup_step can no longer be caught.
     - critical
     - Every bench of jerra.toml instantiates the macro. The start-up bench
       runs the follower with pd low, so the real stages load the bias.
       idd, startup and the model find devices by their flat nets, and the
       model takes its parameters from runs of the same extraction. The
       block benches stay in the leaves' configurations.
     - Run T, every row at every corner, dead_startup and
       dead_startup_step caught, model_ugf 1.00% at worst.
   * - M2
     - jerra_input and jerra_summing both wrote a unit cell mirror_n of
       other sizes, which a macro holding both GDS would merge.
     - major
     - Every unit cell carries its block's name, and layout/jerra.py stops
       on any cell name that it finds twice.
     - Run S, DRC and LVS of the macro. Run U, every leaf DRC-clean and
       LVS-matched with unchanged geometry.
   * - M3
     - The macro's own configuration simulates Magic's own extraction,
       whose single-finger bias defeats the DC operating point, so an ac
       row there is voided or read on an unsettled bias.
     - major
     - Its one row is the follower's settled error, three records that
       each start in power-down, read at the pins.
     - Run S, follower_error at three corners.
   * - M4
     - The macro's GDS, its LEF and the joined netlist were not rebuilt
       after a leaf changed, so a fault could be judged on a stale macro.
     - major
     - The Makefile states the chain from the five leaf GDS, jerra.py and
       cells.py to the macro's GDS, its LEF and its extraction, and from
       ``ip/*.spice`` and fingers.py to the joined netlist. Every fault's build
       remakes the chain with make -B.
     - Run T, dead_startup, dead_startup_step and miller_tenth caught on
       the macro. Run S, output_vss_strap_cut and crossed_folding_tracks
       caught.
   * - M5
     - LVS cannot see a supply strap that never reaches its pin, because
       every leaf ties vss to the substrate and the extraction makes the
       substrate one node.
     - major
     - layout/rules.py measures the vdd and vss metal joined through vias
       alone, with the rows supply_apart and supply_shorts of the macro's
       configuration.
     - Run S, both rows 0. The planted fault output_vss_strap_cut fails
       supply_apart, and tests/test_rules.py holds known cuts of both
       supplies and garbled files.
   * - R-e
     - After ``make layout`` alone every bench of jerra.toml stopped,
       because only ``make extracted`` wrote the joined netlist.
     - major
     - ``make layout`` builds every file that a configuration in signoff/
       reads, the macro's GDS, LEF and joined netlist included.
     - ``make`` in a fresh clone with an empty HOME, 3 min 21 s, every
       bench at tt met.
   * - R-f
     - CI took 14 min 55 s, and the macro adds a configuration with DRC,
       LVS, extraction, the LEF check and two faults.
     - major
     - The macro's configuration runs beside the leaves' (63 s in run S),
       and pmsweep, the longest bench, runs its points in two interleaved
       halves side by side. No row, corner or sample was cut.
     - Run V, 12 min 33 s on a clean clone of commit 9a91d44 with an
       empty HOME, under the 25 minutes aimed at.
   * - R-h
     - ``make`` ran its 17 benches one after another and took 18 min 1 s.
     - major
     - The typical target runs its benches side by side, JOBS at a time,
       the longest first, each into its own log. ``make crossings`` does
       the same with one run folder for each bench and corner.
     - ``make`` in a fresh clone, 3 min 21 s on 8 cores with the table of
       every row at tt.

6 Review of the macro and of the plan for the margins
=====================================================

The review of the drawn macro left two repairs (R-i, R-j), a later reading
of the datasheet a third (R-k), and the review of the plan for the margins
and the dual found two cases that the margins work must answer (D3, D4).
They are listed below with the runs that cover them. Run AA is ``signoff run
signoff/jerra.toml`` at commit 4c0ece4, run AC is ``make crossings`` at
commit be2e896 and run AD is ``make characterise``, all of 2026-12-25 on the
whole macro's extraction. The cases D1 and D2 concern the bias shared by the
dual and are answered with its split (section 7).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-i
     - The out pin left the output stage on a 0.3 um Metal5 wire, rated
       about 0.6 mA by the kit's current density, while the output carries
       close to 0.4 mA slewing 10 pF with the 10 kOhm load.
     - major
     - out runs 1.2 um wide, as the output stage's own Metal5 band, from
       its outermost strap to the pin, rated 2.4 mA. The datasheet's
       placement section gives each pin's rated current.
     - DRC, LVS and the LEF check of the macro in the configuration
       jerra_macro.toml of every CI run.
   * - R-j
     - The README's opening claimed the unity-gain frequency above 15 MHz
       while the supply current stays below 0.8 mA, which held at tt only.
     - minor
     - Both now hold at every sign-off corner and every input common mode,
       and the opening states the figures that hold and where.
     - Run AA, rows supply_current_sweep and ugf_sweep.
   * - R-k
     - The datasheet held the 19 MHz follower range and mid-supply in the
       PMOS region at every corner, true at the sign-off corners only.
     - minor
     - Both now name the sign-off corners and the crossings' figures.
     - Runs AP, AJ and L.
   * - D3
     - Levers 1 and 2 stop near 0.84 mA at ff_hot, lever 3 costs about
       4 deg of a phase margin that is then below 60 deg, and a follower
       sweep puts up to 170 uA into the load at VDD+0.1 V.
     - major
     - The supply-current row reads the servo sweep with the bias shown
       running at every point. The return runs at an eighth of the tail,
       and a zero resistor of 2.7 kOhm gave the phase margin that lets the
       output quiescent current fall by a third (design notes, section
       26). The flatter reference was not built (design notes, section
       28).
     - Run AA, supply_current_sweep 0.723 mA and phase_margin_sweep
       66.2 deg at worst. Run AC, 65.2 deg at worst over the crossings.
   * - D4
     - With plain Miller compensation the supply rejection at 1 MHz stays
       at 31 dB to 35 dB against 40 dB, and the 1 kHz noise at about
       144 nV/rtHz needs about 13 times the flicker-weighted gate area.
     - major
     - Both are characterised and left to the step for supply rejection
       and flicker noise. The contributors at 1 kHz are named by device.
     - Run AD, PSRR from vdd 32.9 dB to 35.6 dB at 1 MHz, and the bottom
       mirror MN5 and MN6 two thirds of the 1 kHz noise at tt.

7 The bias split
================

The review of the plan for the margins and the dual found two cases in a
bias shared by two channels (D1, D2), which the split of jerra_bias into a
shared core and a per-channel jerra_channel_bias answers (design notes,
section 30). They are listed below with the runs that cover them. Run AH
is ``signoff run signoff/jerra.toml`` and run AI the leaves' and the
macro's own configurations, both at commit 132401e of 2026-12-25 on the
drawn leaves.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A channel asleep on shared bias lines keeps its cascodes MP6 and
       MN8 in triode with their drains clamped, and at every wake and
       sleep their channel charge (about 0.22 pC on vbpc, 0.06 pC on
       vbnc) steps the running channel's cascode gates by 0.3 V to 0.4 V.
     - critical
     - The bias distributes a current, not voltages. jerra_bias keeps only
       the core and its start-up, and sends pcore. Each
       jerra_channel_bias takes its own copy of Iu, rebuilds vbp, vbpc,
       vbn and vbnc, and parks them at the rails while its channel
       sleeps, with its own pdx and pdx_b.
     - In part. Run AI, jerra_channel_bias.toml: a channel asleep beside
       a running core draws at most 7.8 nA at 85 C, so every current of
       it stops. The disturbance row, a running follower while the other
       channel wakes and sleeps, needs the second channel and is not
       built yet; it comes with the dual.
   * - D2
     - A switch with 20 mV of drop in series with the sources of MPT, MP3
       and MP4 lowers their gate-source voltage against the vbp diode,
       cutting the current 8% to 11% and the unity-gain frequency 7% to
       10%.
     - major
     - No switch in a mirror's source. The channel's copy MP3 is switched
       in its drain by MP3S, where the drop moves no current, and MPT,
       MP3 and MP4 keep their sources on vdd.
     - Run AH, ugf 29.47, 25.94 and 33.46 MHz at tt, ss_cold and ff_hot,
       within 0.1% of run AA's before the split.

8 The dual's leaves
===================

The review of the dual against the built bias split found two cases in the
leaves that the dual shares (D5, D6). They are listed below with the runs
that cover them. Run AP is ``signoff run signoff/jerra.toml`` and run AQ
the leaves' and the macro's own configurations, both by ``make signoff``
at commit 9e6c286 of 2026-12-26 on the drawn leaves.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D5
     - In a swap, pda falling as pdb rises, both buffered inputs of the
       join are high for about 0.6 ns, and a plain NAND pulses the core
       toward power-down.
     - major
     - jerra_pdjoin sleeps the core only after both channels have stayed
       in power-down for at least 20 ns, through a starved pull-up on a
       gate capacitor, and wakes it at once (design notes, section 33).
     - In part. Run AQ, jerra_pdjoin.toml: the core's pdx moves at most
       0.28 mV through swaps with either edge leading by up to 2 ns, the
       sleep delay is 27.8 ns at the least (ff at -40 C), the wake delay
       3.29 ns at the most, and the join drawn as a NOR is caught by the
       swap row. The core's current through a swap and the running
       channel's disturbance need the dual and come with it.
   * - D6
     - A channel waking or sleeping beside a running core steps pcore by
       29 mV to 49 mV through the channel charge of its copy MP3, which
       moves every copy on pcore by about a fifth.
     - critical
     - The copy is one unit of MP1 (half the gate), and its drain switch
       turns over on a 0.5 us ramp pulled by a current from the core, so
       that its charge reaches pcore slowly. pcore's strap stands between
       vss straps at the cell's end (design notes, section 32).
     - In part. Run AQ, jerra_channel_bias.toml: at most 0.77 mV at a
       wake and 0.44 mV at a sleep over the three corners, on the
       extraction. The disturbance row and its mismatch samples at
       ss_cold need the dual and come with it.
