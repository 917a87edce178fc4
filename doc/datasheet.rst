=================
Jerra datasheet
=================

1 Description
=============

Jerra is a rail-to-rail input and output operational amplifier hard macro
for IHP SG13G2, built from sg13_hv MOS devices, cap_cmim capacitors and
rppd and rhigh resistors only. It runs from 2.7 V to 3.6 V between -40 C and
85 C and drives 10 pF in parallel with 10 kOhm returned to mid-supply, with
a unity-gain frequency of 23 MHz and 0.57 mA of supply current at the typical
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
       and a floating class-AB control with replica diode stacks.
   * - jerra_output
     - Common-source MPO and MNO, two 1.6 pF cap_cmim Miller capacitors with
       1 kOhm rppd zero resistors, and power-down gate clamps.
   * - jerra_powerdown
     - Two HV inverters that buffer pd into pdx and pdx_b.

4 Electrical characteristics
============================

The figures below hold for the load of 10 pF in parallel with 10 kOhm to
mid-supply and an input common mode at mid-supply unless stated. Minimum and
maximum are taken over the corners tt (3.0 V, 27 C), ss_cold (ss, 2.7 V,
-40 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs), and the
typical figure is the one at tt. Every figure comes from the transistors
with the extracted jerra_input and the schematics of the other blocks,
which carry junction areas and estimated wire loads. Run C is the
sign-off of .ci/run of 2026-12-25. Run E is ``signoff sim signoff/jerra.toml
model`` at the three corners of the same day, and its transistor figures
equal those of run C. Run G, the sign-off of .ci/run at commit c6050ba,
repeated every figure of run C exactly and met the model's row, with the
verdict SIGNOFF PASS for both configurations.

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
     - 19.81
     - 23.12
     - 26.89
     - MHz
     - >= 15
     - C
   * - Phase margin
     - vicm 0.3 V, mid-supply, VDD-0.3 V
     - 66.0
     - 78.4
     - 85.1
     - deg
     - >= 55
     - C
   * - Phase margin, common-mode sweep
     - vicm 0.1 V to VDD-0.1 V in 0.1 V steps, worst point
     - 63.4
     - 69.4
     - 73.9
     - deg
     - >= 55
     - C
   * - Open-loop gain
     - at 10 Hz
     - 80.9
     - 92.7
     - 99.1
     - dB
     - >= 70
     - C
   * - Systematic offset shift
     - vicm -0.1 V to VDD+0.1 V, nominal devices
     - 0.031
     - 0.066
     - 0.214
     - mV
     - <= 1.5
     - C
   * - Offset sigma
     - 30 mismatch samples, mid-supply
     - 1.55
     - 1.62
     - 1.64
     - mV
     - <= 3
     - C
   * - Offset sigma, PMOS pair
     - 30 samples, vicm 0.3 V
     - 1.59
     - 1.62
     - 1.64
     - mV
     - <= 3
     - C
   * - Offset sigma, NMOS pair
     - 30 samples, vicm VDD-0.3 V
     - 1.86
     - 1.90
     - 1.90
     - mV
     - <= 3
     - C
   * - Supply current
     - 3.0 V, 27 C, tt only
     -
     - 0.573
     -
     - mA
     - <= 0.8
     - C
   * - Follower settled error
     - vicm 0.2 V, mid-supply, VDD-0.2 V
     - 0.043
     - 0.102
     - 0.442
     - mV
     - <= 5
     - C
   * - Follower tracking error
     - triangle over the handover, power-down cycled, tt only
     -
     - 1.14
     -
     - mV
     - <= 5
     - C
   * - Steering handover
     - vicm of equal pair currents
     - 1.456
     - 1.721
     - 2.273
     - V
     -
     - E

The model's unity-gain frequency is compared with the transistors' at each
corner in section 8.

5 Typical curves
================

The curves below come from ``make curves`` (benches/curves/) on the
transistors with the extracted jerra_input, at tt unless the legend names
the corner, and were drawn by benches/curves/plot.py. The model's offset
comes from ``make records``.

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
     - 0.164
     - 0.176
     - 0.208
     - us
     - <= 2
     - C
   * - Output leakage
     - pd high
     - 0.0027
     - 0.036
     - 6.83
     - nA
     - <= 100
     - C
   * - Bias start-up
     - later of a 10 us ramp and a 100 ns supply step
     - 0.821
     - 0.860
     - 1.226
     - us
     - <= 5
     - C
   * - Supply current in power-down (stretch)
     - 85 C
     - 0.0074
     - 0.0084
     - 0.0141
     - uA
     - <= 1
     - C

.. figure:: plots/jerra_wakeup.png

   Output and supply current after the release of pd at tt.

7 Drawn input core
==================

jerra_input is drawn by layout/jerra_input.py from the kit's PCells and
measures 73 um by 98 um. MP1, MP2 and the steering MPS are common-centroid
over two rows in one n-well at vdd, MN1 and MN2 are common-centroid, and the
steering and return mirrors are interdigitated. Every row ends in dummies,
and a substrate ring with two strips keeps every N+ point within 10.5 um of
a tie. The core passes the kit's DRC and LVS in run C, and every figure of
this datasheet simulates its extraction.

.. figure:: plots/jerra_input_layout.png

   The drawn jerra_input.

8 Model
=======

model/jerra_model.py computes the tail split against the common mode, the
summed input transconductance, the offset against the common mode, the dc
gain, the poles and the Miller zero, the unity-gain frequency and phase
margin as the crossover of the full transfer function, the input noise and
the offset sigma. Its parameters come from block runs at the same corner
(model/bench.py). The model and the transistors of run E are compared in
the next table.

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
     - 23.04
     - 23.12
     - 19.67
     - 19.81
     - 26.76
     - 26.89
   * - Phase margin at mid-supply (deg)
     - 78.2
     - 78.4
     - 80.0
     - 81.5
     - 75.9
     - 74.0
   * - Open-loop gain (dB)
     - 92.6
     - 92.7
     - 99.5
     - 99.1
     - 80.0
     - 80.9
   * - Offset shift (mV)
     - 0.054
     - 0.066
     - 0.024
     - 0.031
     - 0.185
     - 0.214
   * - Offset sigma at mid-supply (mV)
     - 1.47
     - 1.62
     - 1.39
     - 1.55
     - 1.50
     - 1.64
   * - Input noise at 100 kHz (nV/rtHz)
     - 18.25
     - 18.30
     - 16.07
     - 16.45
     - 19.55
     - 18.74

The unity-gain frequency agrees within 0.8% at every corner, against the
10% of the specification. The model's offset shift reads 14% to 25% low
because it weights each pair's offset at mid-supply, while the transistors'
offset also drifts by up to 0.015 mV across each pair's own range. Its
offset sigma reads 9% to 11% low, which is within the scatter of a
30-sample sigma (about 13%). The transistor sigmas in that row are run C's.

9 Application notes
===================

9.1 Load
--------

The model and a spot check on the transistors give the figures below at tt
and mid-supply against the load capacitance, with 10 kOhm in parallel (run
F, ``make records``). The phase margin falls to 55 deg near 39 pF, so the
macro is specified for 10 pF.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
     - Source
   * - 10
     - 23.04
     - 78.2
     - model
   * - 20
     - 21.67
     - 67.5
     - model
   * - 20
     - 21.64
     - 67.4
     - transistors, ac with cload 20 pF
   * - 30
     - 20.17
     - 59.5
     - model
   * - 50
     - 17.63
     - 49.1
     - model
   * - 100
     - 13.74
     - 36.3
     - model

9.2 Common-mode range and handover
----------------------------------

The inputs work from -0.1 V to VDD+0.1 V. The PMOS pair holds the tail
below the handover and the NMOS pair above it. The handover sits near
VDD-1.3 V and moves with the process (1.46 V at ss_cold and 2.27 V at
ff_hot), so mid-supply lies in the PMOS region at every corner. Across the
handover the offset steps by 0.03 mV to 0.21 mV. The summed pair
transconductance at 0.3 V, mid-supply and VDD-0.3 V stays within a factor
of 1.06 (gm_spread of signoff/jerra_input.toml, run C).

Near the rails the output stage loses gain into 10 kOhm, so the
unity-gain frequency of the follower falls. It reads 15.4 MHz at vicm 2.9 V
at tt, and 14.6 MHz at ss_cold with vicm VDD-0.1 V on the schematic, below
the 15 MHz that the specification holds at mid-supply only.

9.3 Supply current
------------------

The supply current is specified at 3.0 V, 27 C and tt, where it reads
0.573 mA. At ff_hot and mid-supply it reads 0.799 mA.

10 Stretch rows
===============

The two stretch rows are met at every corner, as listed below (run C).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
   * - Input noise at 100 kHz
     - 20 nV/rtHz
     - 16.45
     - 18.30
     - 18.74
   * - Power-down supply current at 85 C
     - 1 uA
     - 0.0074 uA
     - 0.0084 uA
     - 0.0141 uA
