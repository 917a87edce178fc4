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
| jerra_output | common-source MPO and MNO with their 1/35 class-AB replicas MPD1 and MND1, 1.6 pF cap_cmim Miller capacitors with 1 kOhm rppd zero resistors, power-down gate clamps |
| jerra_powerdown | two HV inverters buffering pd into pdx and pdx_b |

## 2 Layout

Every leaf is drawn by its own script in layout/, which places the kit's own PCells and wires them. layout/cells.py holds what the scripts share: the PCell call, the rows of unit fingers, the tie rings, the straps and stacked vias, and the port labels. Every matched row ends in dummies, and every block ties its substrate and well inside itself. Every unit cell carries its block's name. The blocks are listed below, and their pictures are doc/plots/CELL_layout.png.

| Cell | Size (um) | Matching |
|---|---|---|
| jerra_input | 73 x 98 | MP1, MP2 and the steering MPS common-centroid over two rows in one n-well at vdd with the tail MPT beside them, MN1 and MN2 common-centroid, the steering and return mirrors interdigitated, room for the dual's channel switch beside MPT |
| jerra_summing | 68 x 68 | the top sources MP3 and MP4 and the mirror MN5 and MN6 common-centroid over two rows each, MND2 and MPD2 inside the MNC and MPC arrays, room for the dual's channel switches beside MP3 and MP4 |
| jerra_output | 82 x 64 | MPO and MNO as rows of 35 unit fingers with their replicas MPD1 and MND1 at the centre, the two Miller capacitors below with their bottom plates on out |
| jerra_bias | 113 x 64 | MN1 and MN2 of the K = 8 pair common-centroid over two rows of 36 units, the rppd and rhigh resistors with their markers |
| jerra_powerdown | 22 x 21 | the two inverters in one row each |

The macro jerra, 236 um x 169.1 um (0.0399 mm2), is drawn by layout/jerra.py, which places the five leaf drawings and wires the top nets with straight Metal4 and Metal5 tracks. The input stage sits at the left with inp and inn, the summing stage mirrored top to bottom in the middle, the output stage at the right with out, and the bias and the power-down buffer above them. fp1 and fp2, and fn1 and fn2, run as matched pairs between vss shields, the bias lines run above the summing stage with a vss shield beside each, and every block has its own supply straps down to the vdd and vss pins, two TopMetal1 stripes along the foot. Magic writes the abstract build/lef/jerra.lef (CLASS BLOCK) from the same GDS through layout/lef.tcl. The datasheet, section 8, gives the pins and how to place the macro, and doc/plots/jerra_layout.png its picture.

Every figure simulates the extraction of the whole macro, top-level wiring included. The bias's parallel fingers, and only the bias's, are joined into devices by layout/fingers.py, because its 32 single-finger MN2 units defeat ngspice's DC operating point (design notes, section 20); every other finger keeps its own mismatch draw.

## 3 Results

Every figure below comes from the extraction of the whole drawn macro, top-level wiring included, at commit 2dec4fb of 2026-12-25: run T is `signoff run signoff/jerra.toml`, run S is `signoff run signoff/jerra_macro.toml` and run U is the five leaves' own configurations, each with the verdict SIGNOFF PASS, and runs V and Y, the sign-off of `.ci/run` on clean clones, gave every figure again. Each figure is the worst over the corners tt (3.0 V, 27 C), ss_cold (ss, 2.7 V, -40 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs). The earlier runs A to O, on the leaves with estimated top-level wiring, are described in the design notes, and runs P, Q and R repeated run O on clean clones of later commits. The runs are listed in the next table.

| Run | Command | Netlist | Date |
|---|---|---|---|
| S | `signoff run signoff/jerra_macro.toml`, verdict SIGNOFF PASS, both faults caught | Magic's own extraction of the whole macro | 2026-12-25 |
| T | `signoff run signoff/jerra.toml`, 9 minutes, verdict SIGNOFF PASS, three faults caught | whole macro, bias fingers joined | 2026-12-25 |
| U | `signoff run` of the five leaf configurations side by side, verdict SIGNOFF PASS for each | each leaf's own extraction | 2026-12-25 |
| W | `make curves`, with `make records`, for the datasheet's curves and load table | whole macro, bias fingers joined | 2026-12-25 |
| V | `.ci/run` on a clean clone of commit 9a91d44 with an empty HOME, 12 min 33 s, 268 unit tests passed and verdict SIGNOFF PASS for all seven configurations in signoff/, every figure equal to runs S, T and U (the sweep's worst point now read from its two halves) | whole macro, and each leaf's own extraction | 2026-12-25 |
| X | `make crossings` at commit 9a91d44, the four crossing corners, every row met (design notes, section 25) | whole macro, and each leaf's own extraction | 2026-12-25 |
| Y | `.ci/run` on a clean clone of commit 4e8d076 with an empty HOME, 12 min 13 s, 272 unit tests passed and verdict SIGNOFF PASS for all seven configurations in signoff/, every figure equal to run V's | whole macro, and each leaf's own extraction | 2026-12-25 |
| O | `.ci/run` on a clean clone of commit 577fa73, before the macro, for comparison in the design notes | five extracted leaves, top-level wiring estimated | 2026-12-25 |

The rows of the specification and their figures are given in the next table.

| Row | Limit | Worst figure | Where | Source | Status | Run |
|---|---|---|---|---|---|---|
| Unity-gain frequency | at least 15 MHz | 19.83 MHz | ss_cold | whole macro extracted | met | T |
| Phase margin at vicm 0.3 V, mid-supply, VDD-0.3 V | at least 55 deg | 65.4 deg | ff_hot, vicm VDD-0.3 V | whole macro extracted | met | T |
| Open-loop gain | at least 70 dB | 81.3 dB | ff_hot | whole macro extracted | met | T |
| Systematic offset shift, vicm -0.1 V to VDD+0.1 V | at most 1.5 mV | 0.199 mV | ff_hot | whole macro extracted | met | T |
| Input offset sigma, 30 mismatch samples | at most 3 mV | 1.34 mV | tt | whole macro extracted | met | T |
| Wake-up to 0.1% in a follower | at most 2 us | 0.248 us | ss_cold | whole macro extracted | met | T |
| Supply current at 3.0 V, 27 C | at most 0.8 mA | 0.584 mA | tt | whole macro extracted | met | T |
| Model unity-gain frequency against the transistors | at most 10% | 1.00% | ff_hot | model against the whole macro extracted | met | T |
| Follower settled error at 0.2 V, mid-supply, VDD-0.2 V | at most 5 mV | 0.419 mV | ff_hot | whole macro extracted | met | T |
| Follower tracking a triangle, power-down cycled | at most 5 mV | 1.13 mV | tt | whole macro extracted | met | T |
| Output leakage in power-down | at most 100 nA | 5.04 nA | ff_hot | whole macro extracted | met | T |
| Bias start-up, later of a 10 us ramp and a 100 ns step, inside the macro | at most 5 us | 2.16 us | ss_cold | whole macro extracted | met | T |
| Input noise at 100 kHz (stretch) | at most 20 nV/rtHz | 18.5 nV/rtHz | ff_hot | whole macro extracted | met | T |
| Power-down supply current at 85 C (stretch) | at most 1 uA | 0.0142 uA | ff_hot | whole macro extracted | met | T |

The project adds rows of its own, which are listed below.

| Row | Limit | Worst figure | Where | Source | Status | Run |
|---|---|---|---|---|---|---|
| Worst phase margin, vicm 0.1 V to VDD-0.1 V in 0.1 V steps | at least 55 deg | 62.5 deg | ff_hot, vicm 2.3 V | whole macro extracted | met | T |
| Offset sigma at vicm 0.3 V, PMOS pair alone | at most 3 mV | 1.33 mV | ss_cold | whole macro extracted | met | T |
| Offset sigma at vicm VDD-0.3 V, NMOS pair alone | at most 3 mV | 1.46 mV | ss_cold | whole macro extracted | met | T |
| Macro follower settled error, each record from power-down | at most 5 mV | 0.419 mV | ff_hot | Magic's own extraction of the macro | met | S |
| Macro supply pieces apart from their pin, supply shorts | 0, 0 | 0, 0 | vdd and vss | drawn macro | met | S |
| Macro LU.b and wide-metal spacing violations | 0 | 0 | whole macro | drawn macro | met | S |
| Macro kit DRC errors, LVS, LEF check | 0, match, pass | 0, match, pass | whole macro | drawn macro | met | S |
| Summed pair gm, highest over lowest of the three vicm | at most 1.2 | 1.056 | ff_hot | extracted jerra_input | met | U |
| Summing stage current at its pins, 85 uA to 210 uA | 85 to 210 uA | 98.7 to 182.9 uA | ss_cold, ff_hot | extracted jerra_summing | met | U |
| Output stage quiescent current at its vdd pin | 200 to 650 uA | 247.2 to 526.9 uA | ss_cold, ff_hot | extracted jerra_output | met | U |
| Bias block supply current at its vdd pin | 15 to 45 uA | 18.8 to 34.6 uA | ss_cold, ff_hot | extracted jerra_bias | met | U |
| Power-down buffer delay, worse edge | at most 10 ns | 1.82 ns | ss_cold | extracted jerra_powerdown | met | U |
| LU.b, farthest point of an N+ area from a substrate tie | at most 20 um | 12.2 um | jerra_bias | drawn blocks and macro | met | S, U |
| Kit DRC errors, LVS against the schematic | 0, match | 0, match | every block | drawn blocks | met | U |

The start-up bench times the bias inside the macro, with pd low and the real stages loading it. The highest unity-gain frequency of the common-mode sweep is 31.0 MHz, at ff_hot with vicm 2.3 V. With the output held at mid-supply, the supply current reaches 0.945 mA at ff_hot where the NMOS pair conducts, and 0.811 mA at ff_hot and mid-supply (run T), above the 0.8 mA that the specification states at tt only. signoff/pending holds no open item. The datasheet, doc/datasheet.rst, gives every figure with its minimum, typical and maximum over the corners, the typical curves, the drawn blocks and the macro, and the model's figures beside the transistors'.

## 4 Use

On a fresh machine with the tools of section 5, the two commands below install the Python packages and run the unit tests and the sign-off of every configuration in signoff/. They are the steps of `.ci/run`.

    python3 -m pip install pytest numpy gdstk matplotlib
    make test

The default target builds the gm/ID tables into build/gmid/, draws every block and the macro into build/gds/, has Magic write the macro's abstract into build/lef/ and its extraction into build/extracted/, joins the bias's fingers in it, and runs every bench once at the typical corner, the benches side by side (about 3.5 minutes on 8 cores).

    make

The layouts alone, with every file that a configuration in signoff/ reads (the leaf and macro GDS, the abstract and the joined extraction), are made by `make layout`, and their pictures are remade by `make plots`. The crossing corners (slow and fast at 85 C and 2.7 V, passives against transistors) are run outside CI by their own target, side by side, whose results are recorded in doc/design_notes.rst. It runs the whole-amplifier benches on the macro and each block bench in its leaf's own configuration, with the corners of benches/crossing_corners.toml added.

    make crossings

The model's records at tt (offset against the input common mode, the noise spectrum, gain and phase margin against the load), each with one transistor spot check, are made by `make records` into build/model/. The datasheet's curves are remade by `make curves`. Their results are recorded in doc/design_notes.rst.

    make records
    make curves

`make test` needs the sign-off command `signoff`, which is installed on the project's machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## 5 Tools

The project needs the following tools. CI installs the Python packages and the Debian packages. The simulator, the layout tools, the kit and the sign-off command come with the machine.

| Tool | Use |
|---|---|
| signoff | sign-off of every row over the corners and mismatch, DRC, LVS, extraction and the LEF check of the drawn blocks and the macro |
| ngspice 45 | every simulation, with the kit's OSDI models |
| KLayout | the kit's PCells and DRC deck, the layout pictures |
| Magic and netgen | extraction and LVS, called by signoff, and the macro's LEF abstract (layout/lef.tcl) |
| IHP SG13G2 kit 0.3.0 | sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh and cap_cmim models and PCells |
| Python 3 with numpy, gdstk, matplotlib and pytest | gm/ID tables, layout, rule measurement, joined fingers, device probes by net, waveform measurements, the model, datasheet curves, unit tests |
| make, patch | build targets, planted faults |

## 6 Repository

The files are organised as shown below.

| Folder | Contents |
|---|---|
| ip/ | jerra.spice (top level, which includes the leaves) and one file for each leaf cell |
| layout/ | one script for each drawn leaf, jerra.py (the macro), cells.py (what the scripts share), lef.tcl (the abstract, written by Magic), fingers.py (one leaf's parallel fingers joined in an extraction), rules.py (LU.b, wide-metal spacing and supply continuity), plot.py (layout pictures) |
| benches/ | one ngspice deck for each figure group, probe.py (runs a deck whose device currents are found by their nets), spice.py (netlist reading and ngspice runs), measure.py for the wake-up and tracking figures, block benches under benches/blocks/, datasheet curve decks and plot.py under benches/curves/ |
| model/ | jerra_model.py (the model's equations), bench.py (its runs of the macro and the transistor comparison), decks/ (its decks) |
| sizing/ | gmid.py, which builds gm/ID tables from ngspice sweeps |
| signoff/ | jerra.toml (every row on the whole macro), jerra_macro.toml (the drawn macro), one configuration of kind analog for each drawn leaf, the copied jerra.limits.toml, pending |
| doc/ | datasheet.rst, design_review.rst, design_notes.rst, plots/ |
| tests/ | pytest tests, tests/cases/, tests/faults/ |
