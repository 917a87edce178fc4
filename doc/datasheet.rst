=================
Jerra datasheet
=================

1 Description
=============

Jerra is a rail-to-rail input and output operational amplifier hard macro
for IHP SG13G2, built from sg13_hv MOS devices, cap_cmim capacitors and
rppd and rhigh resistors only. It runs from 2.7 V to 3.6 V between -40 C and
85 C and drives 10 pF in parallel with 10 kOhm returned to mid-supply, with
a unity-gain frequency of 23 MHz and 0.58 mA of supply current at the typical
corner.

Two complementary input pairs share one tail current. The tail flows in the
PMOS pair until the input common mode comes within about 1.3 V of vdd. A
steering PMOS then takes it over and hands it through an NMOS mirror to the
NMOS pair, so the offset moves once and at one place. A folded-cascode
stage sums the four drain currents, a floating class-AB control sets the
quiescent current of the common-source output pair, and two Miller
capacitors with zero resistors compensate the loop. A power-down pin turns
every current off and leaves the output high-impedance.

.. code-block:: text

              +-------------------- jerra_bias (beta multiplier, start-up) ---------------+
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
       cascoded core, a current-sensing start-up, and rhigh level shifts for
       the cascode gates.
   * - jerra_input
     - PMOS pair with tail MPT and steering PMOS MPS in one n-well at vdd,
       steering level VSTEER from a PMOS diode, 15:16 NMOS steering mirror,
       NMOS pair, and a return of half the steered tail into each top
       folding node.
   * - jerra_summing
     - Folded cascode with PMOS sources and cascodes, a cascoded NMOS mirror,
       and a floating class-AB control with replica stacks.
   * - jerra_output
     - Common-source MPO and MNO with their 1/35 class-AB replicas MPD1 and
       MND1, two 1.6 pF cap_cmim Miller capacitors with 1 kOhm rppd zero
       resistors, and power-down gate clamps.
   * - jerra_powerdown
     - Two HV inverters that buffer pd into pdx and pdx_b.

4 Electrical characteristics
============================

The figures below hold for the load of 10 pF in parallel with 10 kOhm to
mid-supply and an input common mode at mid-supply unless stated. Minimum and
maximum are taken over the corners tt (3.0 V, 27 C), ss_cold (ss, 2.7 V,
-40 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs), and the
typical figure is the one at tt. Every figure comes from the transistors of
the extraction of the whole drawn macro, top-level wiring included, with
the bias's parallel fingers joined into devices. Run T is ``signoff run
signoff/jerra.toml`` on that extraction at commit 2dec4fb of 2026-12-25,
with the verdict SIGNOFF PASS. The supply current at every corner is the
final supply current of its wake-up bench. The steering handover is the
model's (run T, model bench).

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
     - 19.83
     - 23.08
     - 26.89
     - MHz
     - >= 15
     - T
   * - Phase margin
     - vicm 0.3 V, mid-supply, VDD-0.3 V
     - 65.4
     - 76.9
     - 83.3
     - deg
     - >= 55
     - T
   * - Phase margin, common-mode sweep
     - vicm 0.1 V to VDD-0.1 V in 0.1 V steps, worst point
     - 62.5
     - 68.9
     - 73.2
     - deg
     - >= 55
     - T
   * - Open-loop gain
     - at 10 Hz
     - 81.3
     - 93.0
     - 99.5
     - dB
     - >= 70
     - T
   * - Systematic offset shift
     - vicm -0.1 V to VDD+0.1 V, nominal devices
     - 0.030
     - 0.063
     - 0.199
     - mV
     - <= 1.5
     - T
   * - Offset sigma
     - 30 mismatch samples, mid-supply
     - 1.29
     - 1.34
     - 1.34
     - mV
     - <= 3
     - T
   * - Offset sigma, PMOS pair
     - 30 samples, vicm 0.3 V
     - 1.29
     - 1.33
     - 1.33
     - mV
     - <= 3
     - T
   * - Offset sigma, NMOS pair
     - 30 samples, vicm VDD-0.3 V
     - 1.36
     - 1.43
     - 1.46
     - mV
     - <= 3
     - T
   * - Supply current
     - 3.0 V, 27 C, tt only
     -
     - 0.584
     -
     - mA
     - <= 0.8
     - T
   * - Supply current, every corner
     - mid-supply
     - 0.406
     - 0.584
     - 0.811
     - mA
     -
     - T
   * - Supply current, common-mode sweep
     - highest from vicm -0.1 V to VDD+0.1 V, output held at mid-supply
     - 0.473
     - 0.684
     - 0.945
     - mA
     -
     - T
   * - Follower settled error
     - vicm 0.2 V, mid-supply, VDD-0.2 V
     - 0.041
     - 0.097
     - 0.419
     - mV
     - <= 5
     - T
   * - Follower tracking error
     - triangle over the handover, power-down cycled, tt only
     -
     - 1.13
     -
     - mV
     - <= 5
     - T
   * - Steering handover
     - vicm of equal pair currents
     - 1.451
     - 1.716
     - 2.267
     - V
     -
     - T

The model's unity-gain frequency is compared with the transistors' at each
corner in section 9.

5 Typical curves
================

The curves below come from ``make curves`` (benches/curves/) on the
transistors of the whole macro's extraction (run W, 2026-12-25), at tt
unless the legend names the corner, and were drawn by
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

   Input-referred noise density from 10 Hz to 10 MHz.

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
     - 0.184
     - 0.211
     - 0.248
     - us
     - <= 2
     - T
   * - Output leakage
     - pd high
     - 0.0071
     - 0.019
     - 5.04
     - nA
     - <= 100
     - T
   * - Bias start-up
     - later of a 10 us ramp and a 100 ns supply step, inside the macro
       with pd low
     - 0.654
     - 1.745
     - 2.156
     - us
     - <= 5
     - T
   * - Supply current in power-down (stretch)
     - 85 C
     - 0.0090
     - 0.0101
     - 0.0142
     - uA
     - <= 1
     - T

.. figure:: plots/jerra_wakeup.png

   Output and supply current after the release of pd at tt.

7 Drawn blocks
==============

Every leaf is drawn by its own script in layout/ from the kit's PCells,
with dummies at the ends of every matched row, a substrate ring and an
n-well ring inside the block, and every port labelled on metal. Each block
passes the kit's DRC and LVS and its own configuration in run U, which
repeated every block figure of run O. The macro that holds them is
described in section 8. The blocks are
listed in the next table.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching
     - Farthest N+ point from a tie (um)
   * - jerra_input
     - 73 x 98
     - MP1, MP2 and MPS common-centroid over two rows, MN1 and MN2 ABBA,
       steering and return mirrors interleaved
     - 10.5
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
     - 113 x 64
     - MN1 and MN2 of the K = 8 pair common-centroid over two rows of 36
       units
     - 12.2
   * - jerra_powerdown
     - 22 x 21
     - none
     - 4.0

.. figure:: plots/jerra_input_layout.png

   The drawn jerra_input.

.. figure:: plots/jerra_summing_layout.png

   The drawn jerra_summing.

.. figure:: plots/jerra_output_layout.png

   The drawn jerra_output.

.. figure:: plots/jerra_bias_layout.png

   The drawn jerra_bias.

.. figure:: plots/jerra_powerdown_layout.png

   The drawn jerra_powerdown.

8 Placing the macro
===================

The macro jerra is drawn by layout/jerra.py, which places the five leaves
and wires them on Metal4 and Metal5. Magic writes its abstract,
build/lef/jerra.lef (CLASS BLOCK), from the same GDS. The outline is
236 um x 169.1 um (0.0399 mm2), with the origin at its lower left corner.
The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Side
     - Position (um)
     - Shape
   * - vdd
     - TopMetal1
     - foot, both ends
     - y 0 to 3
     - stripe over the whole width
   * - vss
     - TopMetal1
     - foot, both ends
     - y 4.64 to 7.64
     - stripe over the whole width
   * - inp
     - Metal4
     - left
     - y 66.8
     - 0.3 um wire
   * - inn
     - Metal4
     - left
     - y 66.0
     - 0.3 um wire
   * - pd
     - Metal4
     - left
     - y 116.0
     - 0.3 um wire
   * - out
     - Metal5
     - right
     - y 46.95
     - 0.3 um wire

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

The macro passes the kit's DRC and LVS against ip/jerra.spice with its five
leaves, its abstract passes the LEF check, and its vdd and vss metal,
joined through vias alone, is one piece each that reaches its pin. Its own
figures are listed below, from run S (``signoff run
signoff/jerra_macro.toml`` at the same commit), which simulates Magic's own
extraction of the whole macro.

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
     - 12.2 um
     - <= 20 um
   * - Wide-metal spacing violations
     - 0
     - 0
   * - Follower settled error from power-down, worst corner
     - 0.419 mV (ff_hot)
     - <= 5 mV

Every figure of sections 4, 6 and 9 simulates the extraction of the whole
macro, top-level wiring included, with the bias's parallel fingers joined
into devices (design notes, section 20). The top-level wiring adds 19.3 fF
to each of fp1 and fp2 and 19.2 fF to each of fn1 and fn2, equal within
0.2% in each pair.

.. figure:: plots/jerra_layout.png

   The drawn macro: jerra_input at the left, jerra_summing mirrored in the
   middle, jerra_output at the right, jerra_bias above them and
   jerra_powerdown at the upper left, with the TopMetal1 pin stripes along
   the foot.

9 Model
=======

model/jerra_model.py computes the tail split against the common mode, the
summed input transconductance, the offset against the common mode, the dc
gain, the poles and the Miller zero, the unity-gain frequency and phase
margin as the crossover of the full transfer function, the input noise and
the offset sigma. Its parameters come from simulations of the macro's own
extraction at the same corner (model/bench.py). The model and the
transistors of run T are compared in the next table.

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
     - 22.94
     - 23.08
     - 19.65
     - 19.83
     - 26.62
     - 26.89
   * - Phase margin at mid-supply (deg)
     - 75.9
     - 76.9
     - 77.8
     - 79.9
     - 73.3
     - 72.4
   * - Open-loop gain (dB)
     - 92.95
     - 93.04
     - 99.85
     - 99.53
     - 80.42
     - 81.25
   * - Offset shift (mV)
     - 0.051
     - 0.063
     - 0.023
     - 0.030
     - 0.171
     - 0.199
   * - Offset sigma at mid-supply (mV)
     - 1.40
     - 1.34
     - 1.34
     - 1.32
     - 1.40
     - 1.29
   * - Input noise at 100 kHz (nV/rtHz)
     - 18.22
     - 18.07
     - 16.01
     - 16.19
     - 19.50
     - 18.50

The unity-gain frequency agrees within 1.1% at every corner, against the
10% of the specification. The model's offset shift reads 14% to 25% low because it weights each pair's offset at
mid-supply, while the transistors' offset also drifts across each pair's
own range. Its offset sigma reads 2% to 9% high, because the extracted
blocks are one instance a finger and average the kit's per-instance width
and length offsets, which the model's area law leaves out.

10 Application notes
====================

10.1 Load
---------

The model and a spot check on the transistors give the figures below at tt
and mid-supply against the load capacitance, with 10 kOhm in parallel (run
W, ``make records`` on the whole macro's extraction). The phase margin falls
to 55 deg near 35 pF, so the macro is specified for 10 pF. At 20 pF the
transistors read 60.3 deg with vicm at VDD-0.3 V.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
     - Source
   * - 10
     - 22.94
     - 75.9
     - model
   * - 20
     - 21.58
     - 65.2
     - model
   * - 20
     - 21.68
     - 66.2
     - transistors, ac with cload 20 pF
   * - 30
     - 20.09
     - 57.4
     - model
   * - 50
     - 17.55
     - 47.1
     - model
   * - 100
     - 13.68
     - 34.7
     - model

10.2 Common-mode range and handover
-----------------------------------

The inputs work from -0.1 V to VDD+0.1 V. The PMOS pair holds the tail
below the handover and the NMOS pair above it. The handover sits near
VDD-1.3 V and moves with the process (1.45 V at ss_cold and 2.27 V at
ff_hot), so mid-supply lies in the PMOS region at every corner. Across the
handover the offset steps by 0.03 mV to 0.20 mV. The summed pair
transconductance at 0.3 V, mid-supply and VDD-0.3 V stays within a factor
of 1.06 (gm_spread of signoff/jerra_input.toml, run U).

Near the rails the output stage loses gain into 10 kOhm, so the
unity-gain frequency of the follower falls. On the whole macro's
extraction it reads 15.6 MHz at vicm 2.9 V at tt (run W, the curve of
section 5). It read 14.6 MHz at ss_cold with vicm VDD-0.1 V with the four
other blocks as schematics, below the 15 MHz that the specification holds
at mid-supply only, and was not run again there.

10.3 Supply current
-------------------

The supply current is specified at 3.0 V, 27 C and tt, where it reads
0.584 mA (run T). At mid-supply it reads 0.406 mA at ss_cold and 0.811 mA at
ff_hot (run T, final supply current of the wake-up bench), so the ff_hot
corner is above 0.8 mA.

The current also rises where the NMOS pair conducts, because the steered
tail is then mirrored twice more (MN4c and MPD, then MPR1 and MPR2) and the
class-AB stacks run at a higher level. With the output held at mid-supply
by the offset bench's servo, the highest supply current over the
common-mode sweep from -0.1 V to VDD+0.1 V reads 0.684 mA at tt, 0.473 mA
at ss_cold and 0.945 mA at ff_hot, each at vicm VDD+0.1 V (run T, offset).
No row of the specification covers these cases, and the circuit is not yet
changed for them.

11 Stretch rows
===============

The two stretch rows are met at every corner, as listed below (run T).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
   * - Input noise at 100 kHz
     - 20 nV/rtHz
     - 16.19
     - 18.07
     - 18.50
   * - Power-down supply current at 85 C
     - 1 uA
     - 0.0090 uA
     - 0.0101 uA
     - 0.0142 uA
