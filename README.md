# Jerra

Jerra is a rail-to-rail input and output operational amplifier hard macro for IHP SG13G2, built from sg13_hv MOS devices only. It runs from 2.7 V to 3.6 V between -40 C and 85 C and drives 10 pF in parallel with 10 kOhm returned to mid-supply. At each sign-off corner (tt, ss_cold and ff_hot), its unity-gain frequency as a follower stays at or above 19.0 MHz from 0.1 V to VDD-0.1 V, and with the output at mid-supply its supply current stays at or below 0.715 mA from -0.1 V to VDD+0.1 V. At the crossing corners of section 4 the lowest unity-gain frequency of the follower range is 15.1 MHz, at ff_hot_wcs with the output 0.1 V above vss.

Two complementary input pairs share one tail current. The tail flows in the PMOS pair until the input common mode comes within about 1.3 V of vdd, where a steering PMOS takes it over and hands it through an NMOS mirror to the NMOS pair. Only one pair is active outside a narrow transition, so the offset moves once and at one place. A folded-cascode stage sums the four drain currents, a floating class-AB control sets the quiescent current of the common-source output pair, and two Miller capacitors with zero resistors compensate the loop. A weak-inversion beta multiplier with a current-sensing start-up sends its current to a per-channel bias block, which rebuilds the gate voltages of the channel and parks them in power-down. The power-down pin turns every current off and leaves the output high-impedance.

## 1 Block diagram

```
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
| jerra_bias | beta multiplier in weak inversion (K = 8, rppd), cascoded core, start-up that senses the core's own current, only the PMOS gate line pcore leaving the block |
| jerra_channel_bias | one PMOS copy of half the core current on pcore, switched in its drain by a weak switch that turns over on a 0.5 us ramp pulled by a current from the core, so that a wake or a sleep leaves pcore still, diodes and rhigh level shifts that rebuild vbn, vbnc, vbp and vbpc, switches that park them at the rails while the channel sleeps |
| jerra_input | PMOS pair, tail MPT and steering MPS in the vdd well, VSTEER from a PMOS diode, 1:1 NMOS steering mirror, NMOS pair, steered-current return into the top folding nodes from a branch at an eighth of the tail |
| jerra_summing | folded cascode with PMOS sources and cascodes, low-voltage cascoded NMOS mirror, floating class-AB control with replica diode stacks |
| jerra_output | common-source MPO and MNO with their 1/35 class-AB replicas MPD1 and MND1, 1.4 pF cap_cmim Miller capacitors with 2.7 kOhm rppd zero resistors, power-down gate clamps |
| jerra_powerdown | two HV inverters buffering pd into pdx and pdx_b |
| jerra_pdjoin | for Jerra dual, not placed in Jerra: a NAND of both channels' buffered power-down, a starved pull-up on a gate capacitor that lets the shared core sleep only after both channels have slept for at least 20 ns, and two inverters that give the core's pdx and pdx_b |

## 2 Layout

Every leaf is drawn by its own script in layout/, which places the kit's own PCells and wires them. layout/cells.py holds what the scripts share: the PCell call, the rows of unit fingers, the tie rings, the straps and stacked vias, and the port labels. Every matched row ends in dummies, and every block ties its substrate and well inside itself. Every unit cell carries its block's name. The blocks are listed below, and their pictures are doc/plots/CELL_layout.png.

| Cell | Size (um) | Matching |
|---|---|---|
| jerra_input | 73 x 86 | MP1, MP2 and the steering MPS common-centroid over two rows in one n-well at vdd with the tail MPT beside them, MN1 and MN2 common-centroid, MN3, MN4 and MN4c common-centroid over two rows, MPD between MPR1 and MPR2, room for the dual's channel switch beside MPT |
| jerra_summing | 68 x 68 | the top sources MP3 and MP4 and the mirror MN5 and MN6 common-centroid over two rows each, MND2 and MPD2 inside the MNC and MPC arrays, room for the dual's channel switches beside MP3 and MP4 |
| jerra_output | 82 x 64 | MPO and MNO as rows of 35 unit fingers with their replicas MPD1 and MND1 at the centre, the two Miller capacitors below with their bottom plates on out |
| jerra_bias | 113 x 34 | MN1 and MN2 of the K = 8 pair common-centroid, 36 units over two rows, the cascodes MN1C and MN2C side by side between dummies, the rppd resistor with its marker |
| jerra_channel_bias | 71 x 43 | MP3 and the ramp's reference MPR at the left ends of their rows beside the pcore strap, which runs between two vss straps, MN3's two series units among the three MN4 units of the vbn mirror, the rhigh resistors R3 (two segments) and R4 with their markers, the ramp's cap_cmim right of the rings, a Metal3 strap on every signal port |
| jerra_powerdown | 22 x 21 | the two inverters in one row each |
| jerra_pdjoin | 23 x 30 | none; the NMOS of the NAND, of the delay and of the inverters in one row, their PMOS and the gate capacitor in another, the starved pull-up alone above them |

The macro jerra, 236 um x 151.8 um (0.0358 mm2), is drawn by layout/jerra.py, which places the six leaf drawings and wires the top nets with straight Metal4 and Metal5 tracks. The input stage sits at the left with inp and inn, the summing stage mirrored top to bottom in the middle, the output stage at the right with out, and the bias core, the channel's bias and the power-down buffer side by side above them. fp1 and fp2, and fn1 and fn2, run as matched pairs between vss shields, the channel's bias lines drop straight onto tracks above the summing stage with a vss shield beside each, pcore runs from the core to the channel's bias between two vss shields, and every block has its own supply straps down to the vdd and vss pins, two TopMetal1 stripes along the foot. Magic writes the abstract build/lef/jerra.lef (CLASS BLOCK) from the same GDS through layout/lef.tcl. The datasheet, section 8, gives the pins and how to place the macro, and doc/plots/jerra_layout.png its picture.

Every figure simulates the extraction of the whole macro, top-level wiring included. The bias core's parallel fingers, and only the core's, are joined into devices by layout/fingers.py, because its 32 single-finger MN2 units defeat ngspice's DC operating point (design notes, section 20); every other finger keeps its own mismatch draw.

## 3 Results

Every figure below comes from the extraction of the whole drawn macro, top-level wiring included, with the bias split into a shared core and a channel's bias whose copy leaves the shared line still. Run AP is `signoff run signoff/jerra.toml` and run AQ the seven leaves' and the macro's own configurations, both by `make signoff` at commit 9e6c286 of 2026-12-26, each with the verdict SIGNOFF PASS, and run AS, the sign-off of `.ci/run` on a clean clone, gave every figure again. Each figure is the worst over the corners tt (3.0 V, 27 C), ss_cold (ss, 2.7 V, -40 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs). The earlier runs A to Y, up to the macro before the margins work, are described in the design notes, and runs AA to AG, of the margins work before the split, in the next table with the later ones.

| Run | Command | Netlist | Date |
|---|---|---|---|
| AA | `signoff run signoff/jerra.toml` at commit 4c0ece4, 13 minutes, verdict SIGNOFF PASS, three faults caught | whole macro, bias fingers joined | 2026-12-25 |
| AB | `signoff run` of the five leaf configurations and of signoff/jerra_macro.toml side by side at commit e61ee88, verdict SIGNOFF PASS for each, every fault caught | each leaf's own extraction, Magic's own extraction of the whole macro | 2026-12-25 |
| AC | `make crossings` at commit be2e896, the four crossing corners, every row met (design notes, section 29) | whole macro, and each leaf's own extraction | 2026-12-25 |
| AD | `make characterise` at commit fd6984f, the datasheet's rejection, swing, step, supply-current and noise figures | whole macro, bias fingers joined | 2026-12-25 |
| AE | `make curves`, with `make records`, at commit 59e6da3, for the datasheet's curves and load table | whole macro, bias fingers joined | 2026-12-25 |
| L0 to L3 | `signoff sim --schematic` of pmsweep, ac and the offset bench for each step of the margins work (design notes, section 26) | schematic | 2026-12-25 |
| AF | `.ci/run` on a clean clone of commit c26e001 with an empty HOME, 8 min 34 s, 328 unit tests passed and verdict SIGNOFF PASS for all seven configurations in signoff/, every fault caught, every figure equal to runs AA and AB | whole macro, and each leaf's own extraction | 2026-12-25 |
| AG | `.ci/run` on a clean clone of commit f6e7b5a (the test cases of the noise contributors rewritten as listings) with HOME set to an absent folder, 10 min 1 s, 328 unit tests passed and verdict SIGNOFF PASS for all seven configurations, every figure equal to runs AA and AB | whole macro, and each leaf's own extraction | 2026-12-25 |
| AH | `signoff run signoff/jerra.toml` at commit 132401e, after the bias split, 16.5 minutes, verdict SIGNOFF PASS, three faults caught | whole macro, bias core fingers joined | 2026-12-25 |
| AI | `signoff run` of the six leaf configurations and of signoff/jerra_macro.toml side by side at commit 132401e, verdict SIGNOFF PASS for each, every fault caught | each leaf's own extraction, Magic's own extraction of the whole macro | 2026-12-25 |
| AJ | `make crossings` at commit 132401e, the four crossing corners, every row met (design notes, section 31) | whole macro, and each leaf's own extraction | 2026-12-25 |
| AK | `make characterise` at commit 132401e, the datasheet's rejection, swing, step, supply-current and noise figures | whole macro, bias core fingers joined | 2026-12-25 |
| AL | `make curves`, with `make records`, at commit 132401e, for the datasheet's curves and load table | whole macro, bias core fingers joined | 2026-12-25 |
| AM | `.ci/run` on a clean clone of commit 0f59008 with an empty HOME, 19 min 22 s, 328 unit tests passed and verdict SIGNOFF PASS for all eight configurations in signoff/, every fault caught, every figure equal to runs AH and AI | whole macro, and each leaf's own extraction | 2026-12-25 |
| AN | `signoff run signoff/jerra_bias.toml` at commit 1a6191a, with the core's start-up row, verdict SIGNOFF PASS, the dead start-up caught | extracted jerra_bias | 2026-12-25 |
| AO | `.ci/run` on a clean clone of commit 5acaf14 with an empty HOME, 19 min 12 s, 328 unit tests passed and verdict SIGNOFF PASS for all eight configurations in signoff/, every fault caught, every figure equal to runs AH, AI and AN | whole macro, and each leaf's own extraction | 2026-12-25 |
| AP | `signoff run signoff/jerra.toml` by `make signoff` at commit 9e6c286, with the channel's copy on its switch ramp, verdict SIGNOFF PASS, three faults caught | whole macro, bias core fingers joined | 2026-12-26 |
| AQ | `signoff run` of the seven leaf configurations, jerra_pdjoin's among them, and of signoff/jerra_macro.toml side by side by `make signoff` at commit 9e6c286, verdict SIGNOFF PASS for each, every fault caught | each leaf's own extraction, Magic's own extraction of the whole macro | 2026-12-26 |
| AR | `make curves`, with `make records`, at commit a9f4a42, for the datasheet's curves and load table | whole macro, bias core fingers joined | 2026-12-26 |
| AS | `.ci/run` on a clean clone of commit 5573508 with an empty HOME, 19 min 12 s, 328 unit tests passed and verdict SIGNOFF PASS for all nine configurations in signoff/, every fault caught, every figure equal to runs AP and AQ | whole macro, and each leaf's own extraction | 2026-12-26 |

The rows of the specification and their figures are given in the next table.

| Row | Limit | Worst figure | Where | Source | Status | Run |
|---|---|---|---|---|---|---|
| Unity-gain frequency | at least 15 MHz | 25.75 MHz | ss_cold | whole macro extracted | met | AP |
| Phase margin at vicm 0.3 V, mid-supply, VDD-0.3 V | at least 55 deg | 70.4 deg | ff_hot, vicm VDD-0.3 V | whole macro extracted | met | AP |
| Open-loop gain | at least 70 dB | 76.8 dB | ff_hot | whole macro extracted | met | AP |
| Systematic offset shift, vicm -0.1 V to VDD+0.1 V | at most 1.5 mV | 0.205 mV | ff_hot | whole macro extracted | met | AP |
| Input offset sigma, 30 mismatch samples | at most 3 mV | 1.25 mV | ff_hot | whole macro extracted | met | AP |
| Wake-up to 0.1% in a follower | at most 2 us | 0.785 us | tt | whole macro extracted | met | AP |
| Supply current at 3.0 V, 27 C | at most 0.8 mA | 0.460 mA | tt | whole macro extracted | met | AP |
| Model unity-gain frequency against the transistors | at most 10% | 1.38% | ss_cold | model against the whole macro extracted | met | AP |
| Follower settled error at 0.2 V, mid-supply, VDD-0.2 V | at most 5 mV | 0.681 mV | ff_hot | whole macro extracted | met | AP |
| Follower tracking a triangle, power-down cycled | at most 5 mV | 0.96 mV | tt | whole macro extracted | met | AP |
| Output leakage in power-down | at most 100 nA | 5.04 nA | ff_hot | whole macro extracted | met | AP |
| Bias start-up, later of a 10 us ramp and a 100 ns step, inside the macro | at most 5 us | 1.198 us | ss_cold | whole macro extracted | met | AP |
| Input noise at 100 kHz (stretch) | at most 20 nV/rtHz | 18.5 nV/rtHz | ff_hot | whole macro extracted | met | AP |
| Power-down supply current at 85 C (stretch) | at most 1 uA | 0.0169 uA | tt | whole macro extracted | met | AP |

The project adds rows of its own, which are listed below.

| Row | Limit | Worst figure | Where | Source | Status | Run |
|---|---|---|---|---|---|---|
| Highest supply current, vicm -0.1 V to VDD+0.1 V, output held at mid-supply | at most 0.8 mA | 0.715 mA | ff_hot, vicm VDD+0.1 V | whole macro extracted | met | AP |
| Lowest unity-gain frequency, follower, vicm 0.1 V to VDD-0.1 V | at least 15 MHz | 18.99 MHz | ff_hot, vicm 0.1 V | whole macro extracted | met | AP |
| Worst phase margin, vicm 0.1 V to VDD-0.1 V in 0.1 V steps | at least 60 deg | 66.2 deg | ff_hot, vicm 2.3 V | whole macro extracted | met | AP |
| Offset sigma at vicm 0.3 V, PMOS pair alone | at most 3 mV | 1.27 mV | ff_hot | whole macro extracted | met | AP |
| Offset sigma at vicm VDD-0.3 V, NMOS pair alone | at most 3 mV | 1.49 mV | ff_hot | whole macro extracted | met | AP |
| Macro follower settled error, each record from power-down | at most 5 mV | 0.681 mV | ff_hot | Magic's own extraction of the macro | met | AQ |
| Macro supply pieces apart from their pin, supply shorts | 0, 0 | 0, 0 | vdd and vss | drawn macro | met | AQ |
| Macro LU.b and wide-metal spacing violations | 0 | 0 | whole macro | drawn macro | met | AQ |
| Macro kit DRC errors, LVS, LEF check | 0, match, pass | 0, match, pass | whole macro | drawn macro | met | AQ |
| Summed pair gm, highest over lowest of the three vicm | at most 1.2 | 1.097 | ff_hot | extracted jerra_input | met | AQ |
| Summing stage current at its pins | 85 to 210 uA | 97.9 to 179.5 uA | ss_cold, ff_hot | extracted jerra_summing | met | AQ |
| Output stage quiescent current at its vdd pin | 130 to 450 uA | 171.0 to 363.6 uA | ss_cold, ff_hot | extracted jerra_output | met | AQ |
| Bias core supply current at its vdd pin | 3 to 10 uA | 4.02 to 7.36 uA | ss_cold, ff_hot | extracted jerra_bias | met | AQ |
| Bias core start-up after the release of pd, the channel's lines within 2% | at most 5 us | 0.625 us | tt | extracted jerra_bias | met | AQ |
| A channel's own supply current asleep beside a running core, 85 C | at most 1 uA | 0.318 uA | ff_hot | extracted jerra_channel_bias | met | AQ |
| Step on pcore through a channel's wake beside a running core | at most 2 mV | 0.77 mV | ff_hot | extracted jerra_channel_bias | met | AQ |
| Step on pcore through a channel's sleep beside a running core | at most 2 mV | 0.44 mV | ff_hot | extracted jerra_channel_bias | met | AQ |
| Power-down buffer delay, worse edge | at most 10 ns | 1.99 ns | ss_cold | extracted jerra_powerdown | met | AQ |
| Join, core's pdx through channel swaps, either edge leading by up to 2 ns | at most 0.3 V | 0.28 mV | ff_hot | extracted jerra_pdjoin | met | AQ |
| Join, both channels asleep to the core's pdx, -40 C and 85 C | at least 20 ns | 27.8 ns | ff_hot, -40 C | extracted jerra_pdjoin | met | AQ |
| Join, a channel's pd released to the core's pdx | at most 10 ns | 3.29 ns | ss_cold | extracted jerra_pdjoin | met | AQ |
| LU.b, farthest point of an N+ area from a substrate tie | at most 20 um | 18.4 um | jerra_channel_bias | drawn blocks and macro | met | AQ |
| Kit DRC errors, LVS against the schematic | 0, match | 0, match | every block | drawn blocks | met | AQ |

The margins work (design notes, sections 26 to 29) cut the supply current of the common-mode sweep at ff_hot from 0.945 mA to 0.723 mA and raised the lowest unity-gain frequency of the follower range from 14.6 MHz to 19.1 MHz, by a return at an eighth of the tail, a 2.7 kOhm zero resistor with 1.4 pF Miller capacitors, and class-AB stacks that set the output quiescent current a third lower. The output stage's quiescent-current range was recomputed for that current, so that it still catches a replica ratio off by a factor of 2. The planned flatter reference current was not built (design notes, section 28). The start-up bench times the bias inside the macro, with pd low and the real stages loading it. The highest unity-gain frequency of the common-mode sweep is 40.3 MHz, at ff_hot with vicm 2.3 V. The supply rejection at 1 MHz reads 32.9 dB to 35.6 dB and the input noise 144 nV/rtHz at 1 kHz at tt (run AK), both left to the later step for supply rejection and flicker noise.

The bias split (design notes, section 30) left one beta-multiplier core with its start-up in jerra_bias, which sends only its PMOS gate line pcore, and moved the copy of its current, the level shifts that rebuild vbp, vbpc, vbn and vbnc, and their park switches into jerra_channel_bias, so that one core can serve two channels. The unity-gain frequency, the phase margin and the supply current lie within 0.2% of run AA's at every corner. The bias start-up became faster (0.372 us at worst against 2.16 us), the wake-up 6 ns to 15 ns slower, and the offset sigmas moved by about one standard error of 30 samples as the fixed-seed draws fell on other devices. The core's supply-current row was recomputed for the core alone (3 uA to 10 uA), and a channel asleep beside a running core draws at most 7.8 nA at 85 C. The case of a running channel disturbed by the other's wake and sleep needs the dual and comes with it. The datasheet, doc/datasheet.rst, gives every figure with its minimum, typical and maximum over the corners, the typical curves, the characterisation, the drawn blocks and the macro, and the model's figures beside the transistors'.

A channel that wakes or sleeps beside a running core must leave the shared line pcore still, for the dual (design notes, section 32). The copy of the core current in jerra_channel_bias is now half as large, and its drain switch turns over on a 0.5 us ramp pulled by a current from the core, so that pcore moves by at most 0.77 mV at a wake and 0.44 mV at a sleep on the extracted leaf, where it moved by 29 mV to 49 mV. Against run AH, the unity-gain frequency lies 0.7% to 1.0% lower at every corner, the phase margin within 0.1 deg, and the supply current 0.7% to 1.0% lower. The wake-up is slower by the ramp, 0.690 us to 0.785 us against 0.205 us to 0.252 us, and the bias start-up inside the macro 0.725 us to 1.198 us against 0.192 us to 0.372 us, and both keep more than half of their margins. A channel asleep beside a running core now draws 0.318 uA at 85 C, the ramp's reference, which runs while the core does. The dual's power-down join, jerra_pdjoin, is drawn and signed off as a leaf of its own (design notes, section 33), and Jerra does not place it. The macro grows to 0.0358 mm2. The datasheet's curves were remade on the new design (run AR), and its characterisation is still run AK's, on the design before the change, whose currents were about 1% higher. signoff/pending holds no open item.

## 4 Use

On a fresh machine with the tools of section 5, the two commands below install the Python packages and run the unit tests and the sign-off of every configuration in signoff/. They are the steps of `.ci/run`.

    python3 -m pip install pytest numpy gdstk matplotlib
    make test

The default target builds the gm/ID tables into build/gmid/, draws every block and the macro into build/gds/, has Magic write the macro's abstract into build/lef/ and its extraction into build/extracted/, joins the bias core's fingers in it, and runs every bench once at the typical corner, the benches side by side (about 3.5 minutes on 8 cores).

    make

The layouts alone, with every file that a configuration in signoff/ reads (the leaf and macro GDS, the abstract and the joined extraction), are made by `make layout`, and their pictures are remade by `make plots`. The crossing corners (slow and fast at 85 C and 2.7 V, passives against transistors) are run outside CI by their own target, side by side, whose results are recorded in doc/design_notes.rst. It runs the whole-amplifier benches on the macro and each block bench in its leaf's own configuration, with the corners of benches/crossing_corners.toml added.

    make crossings

The model's records at tt (offset against the input common mode, the noise spectrum, gain and phase margin against the load), each with one transistor spot check, are made by `make records` into build/model/, which also runs the kit resistor deck benches/resistors.sp. The datasheet's curves are remade by `make curves`, and its characterisation (supply and common-mode rejection, output swing against load current, 2 V and 20 mV steps, supply current against supply and temperature, and the noise contributors by device) by `make characterise`. Their results are recorded in doc/datasheet.rst and doc/design_notes.rst.

    make records
    make curves
    make characterise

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
| benches/ | one ngspice deck for each figure group, probe.py (runs a deck whose device currents are found by their nets), spice.py (netlist reading and ngspice runs), measure.py for the wake-up, tracking and step figures, resistors.sp (the kit resistors against temperature), block benches under benches/blocks/, datasheet curve and characterisation decks, plot.py and contributors.py (noise contributors named by device) under benches/curves/ |
| model/ | jerra_model.py (the model's equations), bench.py (its runs of the macro and the transistor comparison), decks/ (its decks) |
| sizing/ | gmid.py, which builds gm/ID tables from ngspice sweeps |
| signoff/ | jerra.toml (every row on the whole macro), jerra_macro.toml (the drawn macro), one configuration of kind analog for each drawn leaf, the copied jerra.limits.toml, pending |
| doc/ | datasheet.rst, design_review.rst, design_notes.rst, plots/ |
| tests/ | pytest tests, tests/cases/, tests/faults/ |
