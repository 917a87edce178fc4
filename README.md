# Jerra

Jerra is a rail-to-rail input and output operational amplifier hard macro for IHP SG13G2, built from sg13_hv MOS devices only. It runs from 2.7 V to 3.6 V between -40 C and 85 C and drives 10 pF in parallel with 10 kOhm returned to mid-supply. Its unity-gain frequency stays above 15 MHz while the supply current stays below 0.8 mA.

Two complementary input pairs share one tail current. The tail flows in the PMOS pair until the input common mode comes within about 1.3 V of vdd, where a steering PMOS takes it over and hands it through an NMOS mirror to the NMOS pair. Only one pair is active outside a narrow transition, so the offset moves once and at one place. A folded-cascode stage sums the four drain currents, a floating class-AB control sets the quiescent current of the common-source output pair, and two Miller capacitors with zero resistors compensate the loop. A weak-inversion beta multiplier with a current-sensing start-up biases every block. The power-down pin turns every current off and leaves the output high-impedance.

## 1 Block diagram

```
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
```

The macro has six pins, listed in the following table.

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 2.7 V to 3.6 V | positive supply |
| vss | supply | 0 V | ground and substrate |
| inp | input | -0.1 V to VDD+0.1 V | non-inverting input |
| inn | input | -0.1 V to VDD+0.1 V | inverting input |
| out | output | 0.1 V to VDD-0.1 V | output, high-impedance in power-down |
| pd | input | CMOS levels of vdd | power-down, active high |

Each leaf block is one SPICE subcircuit in ip/, and ip/jerra.spice instantiates them. The blocks are listed below.

| Cell | Topology |
|---|---|
| jerra_bias | beta multiplier in weak inversion (K = 8, rppd), cascoded core, current-sensing start-up, rhigh level shifts for the cascode gates |
| jerra_input | PMOS pair, tail MPT and steering MPS in the vdd well, VSTEER from a PMOS diode, 15:16 NMOS steering mirror, NMOS pair, steered-current return into the top folding nodes |
| jerra_summing | folded cascode with PMOS sources and cascodes, low-voltage cascoded NMOS mirror, floating class-AB control with replica diode stacks |
| jerra_output | common-source MPO and MNO, 1.6 pF cap_cmim Miller capacitors with 1 kOhm rppd zero resistors, power-down gate clamps |
| jerra_powerdown | two HV inverters buffering pd into pdx and pdx_b |

## 2 Results

Every figure below comes from run A, and each is the worst over the corners tt (3.0 V, 27 C), ss_cold (ss, 2.7 V, -40 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs). Run A simulated the schematic netlists with junction areas and estimated wire loads. No layout has been drawn or extracted yet, so no figure comes from an extracted layout.

| Run | Command | Netlist | Date |
|---|---|---|---|
| A | `signoff run signoff/jerra.toml`, verdict SIGNOFF OPEN | schematic | 2026-12-25 |

The rows of the specification and their figures are given in the next table.

| Row | Limit | Worst figure | Where | Status | Run |
|---|---|---|---|---|---|
| Unity-gain frequency | at least 15 MHz | 18.06 MHz | ss_cold | met | A |
| Phase margin at vicm 0.3 V, mid-supply, VDD-0.3 V | at least 55 deg | 65.8 deg | ff_hot, vicm VDD-0.3 V | met | A |
| Open-loop gain | at least 70 dB | 83.1 dB | ff_hot | met | A |
| Systematic offset shift, vicm -0.1 V to VDD+0.1 V | at most 1.5 mV | 0.214 mV | ff_hot | met | A |
| Input offset sigma, 30 mismatch samples | at most 3 mV | 1.60 mV | ff_hot | met | A |
| Wake-up to 0.1% in a follower | at most 2 us | 0.223 us | ss_cold | met | A |
| Supply current at 3.0 V, 27 C | at most 0.8 mA | 0.659 mA | tt | met | A |
| Model unity-gain frequency against the transistors | at most 10% | none | | pending, the model is not built yet | A |
| Follower settled error at 0.2 V, mid-supply, VDD-0.2 V | at most 5 mV | 0.350 mV | ff_hot | met | A |
| Follower tracking a triangle, power-down cycled | at most 5 mV | 1.14 mV | tt | met | A |
| Output leakage in power-down | at most 100 nA | 6.83 nA | ff_hot | met | A |
| Bias start-up after a 10 us supply ramp | at most 5 us | 0 us | all corners | met | A |
| Input noise at 100 kHz (stretch) | at most 20 nV/rtHz | 18.5 nV/rtHz | tt | met | A |
| Power-down supply current at 85 C (stretch) | at most 1 uA | 0.0146 uA | ff_hot | met | A |

The start-up figure counts from the end of the supply ramp. The bias is settled and the injector released before the ramp ends at every corner, which the bench reads as 0 us; the same bench prints the time from the start of the ramp (6.3 us to 9.4 us). Open items, with their reasons, are listed in signoff/pending.

## 3 Use

The default target builds the gm/ID tables into build/gmid/ and runs every bench once at the typical corner.

    make

The test target runs the unit tests and then the whole sign-off.

    make test

The crossing corners (slow and fast at 85 C and 2.7 V, passives against transistors) are run outside CI by their own target, whose results are recorded in doc/design_notes.rst.

    make crossings

`make test` needs the sign-off command `signoff`, which is installed on the project's machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## 4 Tools

The project needs the following tools. CI installs the Python packages and the Debian packages. The simulator, the kit and the sign-off command come with the machine.

| Tool | Use |
|---|---|
| signoff | sign-off of every row over the corners and mismatch |
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit 0.3.0 | sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh and cap_cmim models |
| Python 3 with numpy and pytest | gm/ID tables, waveform measurements, unit tests |
| make, patch | build targets, planted faults |

## 5 Repository

The files are organised as shown below.

| Folder | Contents |
|---|---|
| ip/ | jerra.spice (top level) and one file for each leaf cell |
| benches/ | one ngspice deck for each figure group, measure.py for the wake-up and tracking figures, block benches under benches/blocks/ |
| sizing/ | gmid.py, which builds gm/ID tables from ngspice sweeps |
| signoff/ | jerra.toml, the copied jerra.limits.toml, pending |
| doc/ | design_review.rst, design_notes.rst |
| tests/ | pytest tests, tests/cases/, tests/faults/ |
