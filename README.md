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

## 2 Layout

jerra_input is drawn by layout/jerra_input.py, which places the kit's own PCells and wires them. MP1, MP2 and the steering MPS are common-centroid over two rows in one n-well at vdd, with the tail MPT beside them. MN1 and MN2 are common-centroid, the steering mirror MN3, MN4 and MN4c and the return mirror MPD, MPR1 and MPR2 are interdigitated, and every row ends in dummies. The cell measures 73 um by 98 um. Its picture is doc/plots/jerra_input_layout.png, and the design notes describe the floorplan. The other four blocks are simulated as their schematics.

## 3 Results

Every figure below comes from run G, the sign-off of `.ci/run` on 2026-12-25 at commit c6050ba, whose transistor figures equal those of run C, the sign-off of the drawn core earlier that day. Each is the worst over the corners tt (3.0 V, 27 C), ss_cold (ss, 2.7 V, -40 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs). The whole-amplifier figures simulate the extracted jerra_input with the schematics of the other blocks, which carry junction areas and estimated wire loads. The runs are listed in the next table.

| Run | Command | Netlist | Date |
|---|---|---|---|
| C | `signoff run signoff/jerra_input.toml`, verdict SIGNOFF PASS | drawn and extracted jerra_input | 2026-12-25 |
| C | `signoff run signoff/jerra.toml`, verdict SIGNOFF OPEN, only the model row open | extracted jerra_input, schematic elsewhere | 2026-12-25 |
| E | `signoff sim signoff/jerra.toml model --corner tt,ss_cold,ff_hot` | model, and extracted jerra_input with schematic elsewhere | 2026-12-25 |
| G | `signoff run signoff/jerra_input.toml`, verdict SIGNOFF PASS | drawn and extracted jerra_input | 2026-12-25 |
| G | `signoff run signoff/jerra.toml`, verdict SIGNOFF PASS | model, and extracted jerra_input with schematic elsewhere | 2026-12-25 |

The rows of the specification and their figures are given in the next table.

| Row | Limit | Worst figure | Where | Source | Status | Run |
|---|---|---|---|---|---|---|
| Unity-gain frequency | at least 15 MHz | 19.81 MHz | ss_cold | extracted jerra_input | met | G |
| Phase margin at vicm 0.3 V, mid-supply, VDD-0.3 V | at least 55 deg | 66.0 deg | ff_hot, vicm VDD-0.3 V | extracted jerra_input | met | G |
| Open-loop gain | at least 70 dB | 80.9 dB | ff_hot | extracted jerra_input | met | G |
| Systematic offset shift, vicm -0.1 V to VDD+0.1 V | at most 1.5 mV | 0.214 mV | ff_hot | extracted jerra_input | met | G |
| Input offset sigma, 30 mismatch samples | at most 3 mV | 1.64 mV | ff_hot | extracted jerra_input | met | G |
| Wake-up to 0.1% in a follower | at most 2 us | 0.208 us | ss_cold | extracted jerra_input | met | G |
| Supply current at 3.0 V, 27 C | at most 0.8 mA | 0.573 mA | tt | extracted jerra_input | met | G |
| Model unity-gain frequency against the transistors | at most 10% | 0.74% | ss_cold | model against extracted jerra_input | met | G |
| Follower settled error at 0.2 V, mid-supply, VDD-0.2 V | at most 5 mV | 0.442 mV | ff_hot | extracted jerra_input | met | G |
| Follower tracking a triangle, power-down cycled | at most 5 mV | 1.14 mV | tt | extracted jerra_input | met | G |
| Output leakage in power-down | at most 100 nA | 6.83 nA | ff_hot | extracted jerra_input | met | G |
| Bias start-up, later of a 10 us ramp and a 100 ns step | at most 5 us | 1.23 us | ss_cold | schematic of jerra_bias | met | G |
| Input noise at 100 kHz (stretch) | at most 20 nV/rtHz | 18.7 nV/rtHz | ff_hot | extracted jerra_input | met | G |
| Power-down supply current at 85 C (stretch) | at most 1 uA | 0.0141 uA | ff_hot | extracted jerra_input | met | G |

The project adds rows of its own, which are listed below.

| Row | Limit | Worst figure | Where | Source | Status | Run |
|---|---|---|---|---|---|---|
| Worst phase margin, vicm 0.1 V to VDD-0.1 V in 0.1 V steps | at least 55 deg | 63.4 deg | ff_hot, vicm 2.3 V | extracted jerra_input | met | G |
| Offset sigma at vicm 0.3 V, PMOS pair alone | at most 3 mV | 1.64 mV | ff_hot | extracted jerra_input | met | G |
| Offset sigma at vicm VDD-0.3 V, NMOS pair alone | at most 3 mV | 1.90 mV | ss_cold | extracted jerra_input | met | G |
| Summed pair gm, highest over lowest of the three vicm | at most 1.2 | 1.056 | ff_hot | extracted jerra_input | met | G |
| LU.b, farthest point of an N+ area from a substrate tie | at most 20 um | 10.5 um | layout | drawn jerra_input | met | G |
| LU.b and wide-metal spacing violations | 0 | 0 | layout | drawn jerra_input | met | G |
| Kit DRC errors, LVS against the schematic | 0, match | 0, match | layout | drawn jerra_input | met | G |

The start-up bench times the bias block alone, so its figure does not depend on the layout. The highest unity-gain frequency of the common-mode sweep is 31.1 MHz, at ff_hot with vicm 2.3 V. signoff/pending holds no open item. The datasheet, doc/datasheet.rst, gives every figure with its minimum, typical and maximum over the corners, the typical curves and the model's figures beside the transistors'.

## 4 Use

On a fresh machine with the tools of section 5, the two commands below install the Python packages and run the unit tests and both sign-offs. They are the steps of `.ci/run`.

    python3 -m pip install pytest numpy gdstk matplotlib
    make test

The default target builds the gm/ID tables into build/gmid/, draws jerra_input into build/gds/ and runs every bench once at the typical corner.

    make

The layout alone is drawn by `make layout`, and its picture is remade by `make plots`. The crossing corners (slow and fast at 85 C and 2.7 V, passives against transistors) are run outside CI by their own target, whose results are recorded in doc/design_notes.rst.

    make crossings

The model's records at tt (offset against the input common mode, the noise spectrum, gain and phase margin against the load), each with one transistor spot check, are made by `make records` into build/model/. The datasheet's curves are remade by `make curves`. Their results are recorded in doc/design_notes.rst.

    make records
    make curves

`make test` needs the sign-off command `signoff`, which is installed on the project's machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## 5 Tools

The project needs the following tools. CI installs the Python packages and the Debian packages. The simulator, the layout tools, the kit and the sign-off command come with the machine.

| Tool | Use |
|---|---|
| signoff | sign-off of every row over the corners and mismatch, DRC, LVS and extraction of the drawn core |
| ngspice 45 | every simulation, with the kit's OSDI models |
| KLayout | the kit's PCells and DRC deck, the layout picture |
| Magic and netgen | extraction and LVS, called by signoff |
| IHP SG13G2 kit 0.3.0 | sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh and cap_cmim models and PCells |
| Python 3 with numpy, gdstk, matplotlib and pytest | gm/ID tables, layout, rule measurement, waveform measurements, the model, datasheet curves, unit tests |
| make, patch | build targets, planted faults |

## 6 Repository

The files are organised as shown below.

| Folder | Contents |
|---|---|
| ip/ | jerra.spice (top level) and one file for each leaf cell |
| layout/ | jerra_input.py (the drawn input core), rules.py (LU.b and wide-metal spacing), plot.py (layout picture) |
| benches/ | one ngspice deck for each figure group, measure.py for the wake-up and tracking figures, block benches under benches/blocks/, datasheet curve decks and plot.py under benches/curves/ |
| model/ | jerra_model.py (the model's equations), bench.py (its block runs and the transistor comparison), decks/ (its block decks) |
| sizing/ | gmid.py, which builds gm/ID tables from ngspice sweeps |
| signoff/ | jerra.toml, jerra_input.toml, the copied jerra.limits.toml, pending |
| doc/ | datasheet.rst, design_review.rst, design_notes.rst, plots/ |
| tests/ | pytest tests, tests/cases/, tests/faults/ |
