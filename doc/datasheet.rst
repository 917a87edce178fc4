=================
Jerra datasheet
=================

1 Description
=============

Jerra is a rail-to-rail input and output operational amplifier hard macro
for IHP SG13G2, built from sg13_hv MOS devices, cap_cmim capacitors and
rppd and rhigh resistors only. It runs from 2.7 V to 3.6 V between -40 C and
85 C and drives 10 pF in parallel with 10 kOhm returned to mid-supply, with
a unity-gain frequency of 29 MHz and 0.46 mA of supply current at the typical
corner. At the three sign-off corners its unity-gain frequency as a follower
stays at or above 19 MHz from 0.1 V to VDD-0.1 V, and with the output at
mid-supply its supply current stays at or below 0.73 mA from -0.1 V to
VDD+0.1 V. The lowest follower figure of the crossing corners is 15.1 MHz
(section 10.2).

Two complementary input pairs share one tail current. The tail flows in the
PMOS pair until the input common mode comes within about 1.3 V of vdd. A
steering PMOS then takes it over and hands it through an NMOS mirror to the
NMOS pair, so the offset moves once and at one place. A folded-cascode
stage sums the four drain currents, a floating class-AB control sets the
quiescent current of the common-source output pair, and two Miller
capacitors with zero resistors compensate the loop. A beta-multiplier core
sends its current to the channel's own bias block, which rebuilds the gate
voltages of the stages. A power-down pin turns every current off and leaves
the output high-impedance.

.. code-block:: text

              jerra_bias (beta multiplier, start-up) --- pcore --+
                                                                 v
              +---- jerra_channel_bias (copy of Iu, level shifts) ----------------------+
              | vbp vbpc vbn vbnc                                                         |
              v                                                                           |
   inp ---+-------------------+    fn1 fn2    +---------------------+  gp   +-----------+ |
          | jerra_input       |-------------->| jerra_summing       |------>| jerra_    | |
   inn ---| PMOS pair + tail  |    fp1 fp2    | folded cascode,     |  gn   | output    |-+-- out
          | steering, mirror  |-------------->| floating class-AB   |------>| Cc1 Cc2   |
          | NMOS pair         |               | control             |       | MPO MNO   |
          +-------------------+               +---------------------+       +-----------+
   pd --- jerra_powerdown --- pdx pdx_b --> switches inside every block

2 Pins
======

The macro has the six pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd
     - supply
     - 2.7 V to 3.6 V
     - positive supply
   * - vss
     - supply
     - 0 V
     - ground and substrate
   * - inp
     - input
     - -0.1 V to VDD+0.1 V
     - non-inverting input
   * - inn
     - input
     - -0.1 V to VDD+0.1 V
     - inverting input
   * - out
     - output
     - 0.1 V to VDD-0.1 V into 10 kOhm to mid-supply
     - output, high-impedance in power-down
   * - pd
     - input
     - CMOS levels of vdd
     - power-down, active high

3 Blocks
========

Each block is one SPICE subcircuit in ip/, and ip/jerra.spice connects
them. Their topologies are given in the next table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Topology
   * - jerra_bias
     - Beta multiplier in weak inversion (K = 8) with an rppd resistor and a
       cascoded core, and a start-up that senses the core's own current. It
       sends only its PMOS gate line pcore, so that one core can serve more
       than one channel.
   * - jerra_channel_bias
     - One PMOS copy of half the core current on pcore, switched in its
       drain by a weak switch that turns over on a 0.5 us ramp pulled by a
       current from the core, so that a wake or a sleep of the channel
       leaves pcore still, NMOS and PMOS diodes with rhigh level shifts that
       rebuild vbn, vbnc, vbp and vbpc, and switches that park those lines
       at the rails while the channel sleeps.
   * - jerra_input
     - PMOS pair with tail MPT and steering PMOS MPS in one n-well at vdd,
       steering level VSTEER from a PMOS diode, 1:1 NMOS steering mirror,
       NMOS pair, and a return of half the steered tail into each top
       folding node, copied four times from a branch at an eighth of the
       tail.
   * - jerra_summing
     - Folded cascode with PMOS sources and cascodes, a cascoded NMOS mirror,
       and a floating class-AB control with replica stacks.
   * - jerra_output
     - Common-source MPO and MNO with their 1/35 class-AB replicas MPD1 and
       MND1, two 1.4 pF cap_cmim Miller capacitors with 2.7 kOhm rppd zero
       resistors, and power-down gate clamps.
   * - jerra_powerdown
     - Two HV inverters that buffer pd into pdx and pdx_b.
   * - jerra_pdjoin
     - For Jerra dual, not placed in Jerra. A NAND of both channels'
       buffered power-down, a starved pull-up on a gate capacitor that lets
       the shared core sleep only after both channels have slept for at
       least 20 ns, and two inverters that give the core's pdx and pdx_b.

4 Electrical characteristics
============================

The figures below hold for the load of 10 pF in parallel with 10 kOhm to
mid-supply and an input common mode at mid-supply unless stated. Minimum and
maximum are taken over the corners tt (3.0 V, 27 C), ss_cold (ss, 2.7 V,
-40 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs), and the
typical figure is the one at tt. Every figure comes from the transistors of
the extraction of the whole drawn macro, top-level wiring included, with
the bias core's parallel fingers joined into devices. Run AP is ``signoff
run signoff/jerra.toml`` on that extraction at commit 9e6c286 of
2026-12-26, with the verdict SIGNOFF PASS. The supply current at every
corner is the final supply current of its wake-up bench. The steering
handover is the model's (run AP, model bench).

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 10 8 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Unity-gain frequency
     - follower loop gain
     - 25.75
     - 29.22
     - 33.11
     - MHz
     - >= 15
     - AP
   * - Phase margin
     - vicm 0.3 V, mid-supply, VDD-0.3 V
     - 70.4
     - 85.7
     - 94.2
     - deg
     - >= 55
     - AP
   * - Phase margin, common-mode sweep
     - vicm 0.1 V to VDD-0.1 V in 0.1 V steps, worst point
     - 66.2
     - 74.7
     - 80.7
     - deg
     - >= 60
     - AP
   * - Unity-gain frequency, common-mode sweep
     - vicm 0.1 V to VDD-0.1 V in 0.1 V steps, lowest point
     - 18.99
     - 20.92
     - 20.92
     - MHz
     - >= 15
     - AP
   * - Open-loop gain
     - at 10 Hz
     - 76.8
     - 90.5
     - 98.0
     - dB
     - >= 70
     - AP
   * - Systematic offset shift
     - vicm -0.1 V to VDD+0.1 V, nominal devices
     - 0.036
     - 0.072
     - 0.205
     - mV
     - <= 1.5
     - AP
   * - Offset sigma
     - 30 mismatch samples, mid-supply
     - 1.14
     - 1.24
     - 1.25
     - mV
     - <= 3
     - AP
   * - Offset sigma, PMOS pair
     - 30 samples, vicm 0.3 V
     - 1.24
     - 1.26
     - 1.27
     - mV
     - <= 3
     - AP
   * - Offset sigma, NMOS pair
     - 30 samples, vicm VDD-0.3 V
     - 1.48
     - 1.48
     - 1.49
     - mV
     - <= 3
     - AP
   * - Supply current
     - 3.0 V, 27 C, tt only
     -
     - 0.460
     -
     - mA
     - <= 0.8
     - AP
   * - Supply current, every corner
     - mid-supply
     - 0.321
     - 0.460
     - 0.635
     - mA
     -
     - AP
   * - Supply current, common-mode sweep
     - highest from vicm -0.1 V to VDD+0.1 V, output held at mid-supply
     - 0.361
     - 0.520
     - 0.715
     - mA
     - <= 0.8
     - AP
   * - Follower settled error
     - vicm 0.2 V, mid-supply, VDD-0.2 V
     - 0.048
     - 0.125
     - 0.681
     - mV
     - <= 5
     - AP
   * - Follower tracking error
     - triangle over the handover, power-down cycled, tt only
     -
     - 0.96
     -
     - mV
     - <= 5
     - AP
   * - Steering handover
     - vicm of equal pair currents
     - 1.452
     - 1.718
     - 2.270
     - V
     -
     - AP

The model's unity-gain frequency is compared with the transistors' at each
corner in section 9.

5 Typical curves
================

The curves below come from ``make curves`` (benches/curves/) on the
transistors of the whole macro's extraction (run AR, commit a9f4a42 of
2026-12-26), at tt unless the legend names the corner, and were drawn by
benches/curves/plot.py. The model's offset comes from ``make records`` of
the same run.

.. figure:: plots/jerra_open_loop.png

   Open-loop gain and phase of the follower loop at tt, ss_cold and ff_hot.

.. figure:: plots/jerra_ugf_pm_vicm.png

   Unity-gain frequency and phase margin against the input common mode.

.. figure:: plots/jerra_offset_vicm.png

   Systematic input offset against the input common mode, transistors and
   model.

.. figure:: plots/jerra_noise.png

   Input-referred noise density from 10 Hz to 10 MHz at tt, and the five
   largest contributors at 1 kHz and 100 kHz.

5.1 Characterisation
--------------------

The figures and curves of this section come from ``make characterise`` on
the transistors of the whole macro's extraction (run AK, commit 132401e of
2026-12-25), on the design before the channel's copy was halved and put on
its switch ramp (design notes, section 32). Its currents were about 1%
higher and its wake about 0.5 us faster, and the characterisation was not
run again. Every bench is a unity follower with the load of 10 pF in
parallel with 10 kOhm to mid-supply. The supply and common-mode rejection
is given in the next table, with the input at mid-supply unless stated.
PSRR is the gain from the input to out over the gain from an ac source in
series with the macro's vdd or vss pin to out, and CMRR is the open-loop
differential gain over the common-mode gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Frequency
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - PSRR from vdd
     - dc
     - 97.7
     - 81.3
     - 76.3
     - dB
   * - PSRR from vdd
     - 1 kHz
     - 92.5
     - 81.0
     - 76.3
     - dB
   * - PSRR from vdd
     - 1 MHz
     - 34.1
     - 32.9
     - 35.6
     - dB
   * - PSRR from vss
     - dc
     - 119.0
     - 123.3
     - 81.6
     - dB
   * - PSRR from vss
     - 1 kHz
     - 94.1
     - 92.7
     - 81.4
     - dB
   * - PSRR from vss
     - 1 MHz
     - 34.0
     - 32.6
     - 35.3
     - dB
   * - CMRR
     - dc
     - 91.8
     - 80.7
     - 113.5
     - dB
   * - CMRR
     - 1 MHz
     - 53.7
     - 54.7
     - 53.6
     - dB
   * - PSRR from vdd, vicm VDD-0.3 V
     - 1 MHz
     - 34.3
     - 32.7
     - 35.8
     - dB
   * - CMRR, vicm VDD-0.3 V
     - 1 MHz
     - 53.2
     - 53.3
     - 53.2
     - dB

With plain Miller compensation a supply step reaches the output gates
almost whole above the dominant pole, so only the loop gain rejects it,
and the PSRR at 1 MHz stays near 34 dB. The CMRR is taken without
mismatch, so its dc figures above about 90 dB are not to be expected in
silicon.

.. figure:: plots/jerra_psrr.png

   PSRR from vdd and from vss, and CMRR, against frequency at the three
   corners, the input at mid-supply (solid) and at VDD-0.3 V (dashed).

The output drive, the step response and the supply current are given in
the next table. The headroom is the output's distance from the rail that
it drives toward, with the follower's input at that rail and the load
current forced. Slew rates are taken from 10% to 90% of the 2 V step,
centred at mid-supply, and settling times from the input edge to the last
entry into 0.1% of the step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Headroom, sourcing
     - 1 mA
     - 21.6
     - 25.7
     - 17.3
     - mV
   * - Headroom, sinking
     - 1 mA
     - 22.8
     - 19.6
     - 23.4
     - mV
   * - Headroom, sourcing
     - 2 mA
     - 42.8
     - 51.3
     - 34.2
     - mV
   * - Headroom, sinking
     - 2 mA
     - 45.2
     - 39.0
     - 46.3
     - mV
   * - Slew rate, rising
     - 2 V step
     - 14.2
     - 9.4
     - 18.9
     - V/us
   * - Slew rate, falling
     - 2 V step
     - 18.0
     - 11.4
     - 26.9
     - V/us
   * - Settling to 0.1%, rising
     - 2 V step
     - 0.153
     - 0.224
     - 0.116
     - us
   * - Settling to 0.1%, falling
     - 2 V step
     - 0.133
     - 0.201
     - 0.093
     - us
   * - Settling to 0.1%, worse edge
     - 20 mV step
     - 0.051
     - 0.064
     - 0.043
     - us

.. figure:: plots/jerra_swing.png

   Output headroom to each rail against the load current.

.. figure:: plots/jerra_slew.png

   Rising and falling steps of 2 V and 20 mV in the follower.

At tt the supply current with the output at mid-supply reads 0.456 mA at
2.7 V, 0.464 mA at 3.0 V and 0.495 mA at 3.6 V, and at 3.0 V it reads
0.383 mA at -40 C and 0.536 mA at 85 C. It rises with temperature as the bias core's unit
current does.

.. figure:: plots/jerra_idd.png

   Supply current against the supply at 27 C and against temperature at
   3.0 V, tt, output at mid-supply.

The input noise at tt reads 144 nV/rtHz at 1 kHz, 18.1 nV/rtHz at
100 kHz and 13.0 nV/rtHz at 1 MHz. Its contributors, named by the
schematic devices on their nets, are listed below as shares of the noise
power.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - 1 kHz
     - 100 kHz
   * - MN5, MN6
     - bottom mirror of the summing stage
     - 67.6%
     - 60.0%
   * - MP1, MP2
     - PMOS input pair
     - 18.5%
     - 21.5%
   * - MP4
     - top folding source
     - 6.9%
     - 9.1%
   * - others
     -
     - 7.0%
     - 9.4%

The flicker noise of the bottom mirror sets the 1 kHz figure.

6 Power-down and wake-up
========================

With pd high, every bias branch is open, the output gates are clamped to
their rails and the output is high-impedance. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 8 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Wake-up
     - follower at mid-supply, pd release to within 0.1%
     - 0.690
     - 0.785
     - 0.785
     - us
     - <= 2
     - AP
   * - Output leakage
     - pd high
     - 0.0071
     - 0.019
     - 5.04
     - nA
     - <= 100
     - AP
   * - Bias start-up
     - later of a 10 us ramp and a 100 ns supply step, inside the macro
       with pd low
     - 0.725
     - 0.952
     - 1.198
     - us
     - <= 5
     - AP
   * - Supply current in power-down (stretch)
     - 85 C
     - 0.0126
     - 0.0169
     - 0.0169
     - uA
     - <= 1
     - AP

.. figure:: plots/jerra_wakeup.png

   Output and supply current after the release of pd at tt.

7 Drawn blocks
==============

Every leaf is drawn by its own script in layout/ from the kit's PCells,
with dummies at the ends of every matched row, a substrate ring and an
n-well ring inside the block, and every port labelled on metal. Each block
passes the kit's DRC and LVS and its own configuration in run AQ (``signoff
run`` of each leaf's configuration and of the macro's, commit 9e6c286 of
2026-12-26). The macro that holds them is described in section 8. The
blocks are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching
     - Farthest N+ point from a tie (um)
   * - jerra_input
     - 73 x 86
     - MP1, MP2 and MPS common-centroid over two rows, MN1 and MN2 ABBA,
       MN3, MN4 and MN4c common-centroid over two rows, MPD between MPR1
       and MPR2 with their centroids together
     - 7.0
   * - jerra_summing
     - 68 x 68
     - MP3 and MP4 and the mirror MN5 and MN6 common-centroid over two rows
       each, MND2 and MPD2 inside the MNC and MPC arrays
     - 5.4
   * - jerra_output
     - 82 x 64
     - MPD1 and MND1 one unit each at the centre of the MPO and MNO rows,
       the two Miller capacitors side by side with their bottom plates on
       out
     - 5.4
   * - jerra_bias
     - 113 x 34
     - MN1 and MN2 of the K = 8 pair common-centroid, 36 units over two
       rows, the cascodes MN1C and MN2C side by side between dummies
     - 15.65
   * - jerra_channel_bias
     - 71 x 43
     - MN3's two series units among the three MN4 units of the vbn mirror,
       MP3 and MPR at the left ends of their rows beside the pcore strap,
       which runs between two vss straps, the ramp's cap_cmim right of the
       rings
     - 18.4
   * - jerra_powerdown
     - 22 x 21
     - none
     - 4.0
   * - jerra_pdjoin
     - 23 x 30
     - none
     - 4.8

.. figure:: plots/jerra_input_layout.png

   The drawn jerra_input.

.. figure:: plots/jerra_summing_layout.png

   The drawn jerra_summing.

.. figure:: plots/jerra_output_layout.png

   The drawn jerra_output.

.. figure:: plots/jerra_bias_layout.png

   The drawn jerra_bias.

.. figure:: plots/jerra_channel_bias_layout.png

   The drawn jerra_channel_bias.

.. figure:: plots/jerra_powerdown_layout.png

   The drawn jerra_powerdown.

.. figure:: plots/jerra_pdjoin_layout.png

   The drawn jerra_pdjoin, the power-down join of Jerra dual.

8 Placing the macro
===================

The macro jerra is drawn by layout/jerra.py, which places the six leaves
and wires them on Metal4 and Metal5. Magic writes its abstract,
build/lef/jerra.lef (CLASS BLOCK), from the same GDS. The outline is
236 um x 151.8 um (0.0358 mm2), with the origin at its lower left corner.
The pins are listed below. Each pin's rated current is its width times
the DC current density that the kit's technology LEF gives its layer
(2 mA/um for Metal4 and Metal5, 15 mA/um for TopMetal1). The out pin
carries up to about 0.4 mA while the output slews 10 pF with the 10 kOhm
load, and the supply pins up to about 0.9 mA with the load's current.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Side
     - Position (um)
     - Shape
     - Rated current
   * - vdd
     - TopMetal1
     - foot, both ends
     - y 0 to 3
     - stripe over the whole width
     - 45 mA
   * - vss
     - TopMetal1
     - foot, both ends
     - y 4.64 to 7.64
     - stripe over the whole width
     - 45 mA
   * - inp
     - Metal4
     - left
     - y 66.8
     - 0.3 um wire
     - 0.6 mA
   * - inn
     - Metal4
     - left
     - y 66.0
     - 0.3 um wire
     - 0.6 mA
   * - pd
     - Metal4
     - left
     - y 116.0
     - 0.3 um wire
     - 0.6 mA
   * - out
     - Metal5
     - right
     - y 46.35 to 47.55
     - 1.2 um wire, as wide as the output stage's own out band
     - 2.4 mA

The abstract obstructs GatPoly, Metal1, Metal2 and Metal3 over the whole
outline, and Metal4, Metal5 and TopMetal1 over the whole outline except the
pins, so no chip wire passes over the input pairs, the Miller capacitors or
the bias. TopMetal2 is left free. The supplies are meant to be reached from
above, with TopVia2 from a TopMetal2 grid onto the two stripes anywhere
along the width, or on TopMetal1 at either end. Inside the macro each block
has its own straps from its tie rings down to the stripes, so the output
stage's current (up to about 0.7 mA with the load's) shares no metal with
the input stage or the bias before the pins. The wire loads of inp and inn
are equal, and out leaves on the side away from them.

The macro passes the kit's DRC and LVS against ip/jerra.spice with its six
leaves, its abstract passes the LEF check, and its vdd and vss metal,
joined through vias alone, is one piece each that reaches its pin. Its own
figures are listed below, from run AI, which simulates Magic's own
extraction of the whole macro in ``signoff run signoff/jerra_macro.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Kit DRC errors, LVS
     - 0, match
     - 0, match
   * - Supply pieces that do not reach their pin, vdd and vss shorted
     - 0, 0
     - 0, 0
   * - LU.b, farthest point of an N+ area from a substrate tie
     - 15.65 um
     - <= 20 um
   * - Wide-metal spacing violations
     - 0
     - 0
   * - Follower settled error from power-down, worst corner
     - 0.696 mV (ff_hot)
     - <= 5 mV

Every figure of sections 4, 6 and 9 simulates the extraction of the whole
macro, top-level wiring included, with the bias core's parallel fingers
joined into devices (design notes, section 20). With the leaves' own wiring the
extracted folding nodes carry 81.5 fF (fp1), 79.1 fF (fp2), 98.5 fF (fn1)
and 98.1 fF (fn2).

.. figure:: plots/jerra_layout.png

   The drawn macro: jerra_input at the left, jerra_summing mirrored in the
   middle, jerra_output at the right, jerra_bias and jerra_channel_bias
   side by side above them and jerra_powerdown at the upper left, with the TopMetal1 pin stripes along
   the foot.

9 Model
=======

model/jerra_model.py computes the tail split against the common mode, the
summed input transconductance, the offset against the common mode, the dc
gain, the poles and the Miller zero, the unity-gain frequency and phase
margin as the crossover of the full transfer function, the input noise and
the offset sigma. Its parameters come from simulations of the macro's own
extraction at the same corner (model/bench.py). The model and the
transistors of run AP are compared in the next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt model
     - tt transistors
     - ss_cold model
     - ss_cold transistors
     - ff_hot model
     - ff_hot transistors
   * - Unity-gain frequency (MHz)
     - 29.07
     - 29.22
     - 25.40
     - 25.75
     - 32.98
     - 33.11
   * - Phase margin at mid-supply (deg)
     - 84.9
     - 85.7
     - 88.0
     - 89.5
     - 81.1
     - 79.8
   * - Open-loop gain (dB)
     - 90.44
     - 90.51
     - 98.39
     - 97.95
     - 75.75
     - 76.76
   * - Offset shift (mV)
     - 0.058
     - 0.072
     - 0.027
     - 0.036
     - 0.133
     - 0.205
   * - Offset sigma at mid-supply (mV)
     - 1.40
     - 1.24
     - 1.34
     - 1.14
     - 1.40
     - 1.25
   * - Input noise at 100 kHz (nV/rtHz)
     - 18.23
     - 18.09
     - 15.95
     - 16.16
     - 19.56
     - 18.54

The unity-gain frequency agrees within 1.4% at every corner, against the
10% of the specification. The model's offset shift reads 20% to 35% low
because it weights each pair's offset at mid-supply, while the
transistors' offset also drifts across each pair's own range. Its offset
sigma reads 12% to 17% high, because the extracted blocks are one instance
a finger and average the kit's per-instance width and length offsets,
which the model's area law leaves out. A sigma of 30 samples has a
standard error of about 13%, and the transistors' figure moved by about
that much with every new order of the fixed-seed draws.

10 Application notes
====================

10.1 Load
---------

The model and a spot check on the transistors give the figures below at tt
and mid-supply against the load capacitance, with 10 kOhm in parallel (run
AR, ``make records`` on the whole macro's extraction). The phase margin
falls to 55 deg near 40 pF, so the macro is specified for 10 pF. At 20 pF
the transistors read 63.3 deg with vicm at VDD-0.3 V.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
     - Source
   * - 10
     - 29.07
     - 84.9
     - model
   * - 20
     - 25.30
     - 69.9
     - model
   * - 20
     - 25.34
     - 70.8
     - transistors, ac with cload 20 pF
   * - 30
     - 22.29
     - 60.5
     - model
   * - 50
     - 18.36
     - 49.4
     - model
   * - 100
     - 13.58
     - 36.4
     - model

10.2 Common-mode range and handover
-----------------------------------

The inputs work from -0.1 V to VDD+0.1 V. The PMOS pair holds the tail
below the handover and the NMOS pair above it. The handover sits near
VDD-1.3 V and moves with the process (1.45 V at ss_cold and 2.27 V at
ff_hot), so mid-supply lies in the PMOS region at the three sign-off
corners, while at 2.7 V and 85 C the handover comes to mid-supply (1.337 V
at ss_hot_low, run L, design notes section 22, on the five extracted
blocks before the macro was assembled). Across the handover the offset
steps by 0.04 mV to 0.20 mV. The summed pair transconductance at 0.3 V,
mid-supply and VDD-0.3 V stays within a factor of 1.10 (gm_spread of
signoff/jerra_input.toml, run AI).

Near the rails the follower's unity-gain frequency falls, because the
output device at that rail carries the load current with only 0.1 V across
it and leaves saturation. Over the follower range from 0.1 V to
VDD-0.1 V the lowest unity-gain frequency reads 20.9 MHz at tt, 19.6 MHz at
ss_cold and 19.0 MHz at ff_hot (run AP), and 15.1 MHz at the crossing
ff_hot_wcs, the lowest of any corner (run AJ, design notes section 31,
before the copy of section 32 was halved).

10.3 Supply current
-------------------

The supply current is specified at 3.0 V, 27 C and tt, where it reads
0.460 mA (run AP). At mid-supply it reads 0.321 mA at ss_cold and
0.635 mA at ff_hot (run AP, final supply current of the wake-up bench).

The current rises where the NMOS pair conducts, because the steered tail
then also flows in the NMOS pair and in the return to the top folding
nodes. With the output held at mid-supply by the offset bench's servo, the
highest supply current over the common-mode sweep from -0.1 V to
VDD+0.1 V reads 0.520 mA at tt, 0.361 mA at ss_cold and 0.715 mA at
ff_hot, each at vicm VDD+0.1 V (run AP, the project's row
supply_current_sweep, at most 0.8 mA). A follower draws more than this
near the rails, since its output then drives the 10 kOhm load.

11 Stretch rows
===============

The two stretch rows are met at every corner, as listed below (run AP).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
   * - Input noise at 100 kHz
     - 20 nV/rtHz
     - 16.16
     - 18.09
     - 18.54
   * - Power-down supply current at 85 C
     - 1 uA
     - 0.0126 uA
     - 0.0169 uA
     - 0.0169 uA
