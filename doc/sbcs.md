# sbcs: self-biased current source

The cell holds the two sensor self-cascodes, the Wilson follower with its cascodes, the current sinks, a wide-swing bias for the nmos cascodes, a start-up, and the loop cut and parks that let the mode switches take the sensors into irradiation. The sensors' well NWS, the sensor drains D2 and D4 and the enables EN and ENB are ports. The static testbenches of this cell tie them by wires (NWS to VDD, D2 to VG, D4 to G34, EN to VDD, ENB to VSS). The cell modes and the top cell vth_extractor, which replace the wires by switches, are described in "modes: mode switches, and the top cell vth_extractor".

## Circuit

SCM12 (M1, M2) and SCM34 (M3, M4) are sky130_fd_pr__pfet_g5v0d10v5 sensors with source and bulk on NWS, alone in their own n-well. M2 and M4 have their own drains D2 and D4, so they are diode-connected only while the extraction-mode ties hold. The Wilson follower is M5 and M6 (pfet_01v8, weak inversion), with M5 diode-connected on the VX side, and M7 and M8 (nfet_01v8) form the mirror, with M8 on the VR side. Both branches are cascoded alike, MC5 and MC6 (g5v0d10v5 pmos) above and MC7 and MC8 (g5v0d10v5 nmos) below. The sinks MN2 (N = 1 unit) and MN4 (J = 8 units) pull the sensor currents out of D2 and D4 through the cascodes MCN2 and MCN4. Every 1.8 V device lies between a rail and a g5v0d10v5 cascode.

The nmos cascodes take their gates from VBN, a wide-swing bias, and not from a stack of mirror gate voltages. MPB, one finger of M5 with its source on VDD instead of VX, carries about 4.3/9 of the loop current (VX sits 1.47 phi_t below NWS), and MCPB cascodes it into MBN, five series levels of 0.5/20 um. VBN then puts the drains of M7, M8, MN2 and MN4 at VBN - VGS(MC), 170 to 190 mV at -40 C and 3.0 V. The mirror gates sit on Y6, the drain of MC8, so M8's drain is set by its cascode like the others and all four bottom devices see the same vds. The drop VBN - VGS(MC) grows with temperature while the mirror's VGS falls, so MBN's length trades M8's headroom at -40 C against MC8's at 100 C. Six levels left MC8 with 95.8 mV at sf, 100 C, and five levels balance the two.

The start-up feeds Y6 and VBN from EN while its gate SG is low, so the start-up current passes through the cascodes into every branch of the loop. Each feed is a short switch on SG (MS and MS2, pfet_g5v0d10v5 0.42/0.5 um, sources on EN) in series with long devices that never turn off. MS drives Y6 through MSC, a chain of four always-on levels of 0.42/20 um with their gates on VSS, which limits the current into the mirror diode to the loop's own. MS2 drives VBN through MSV, a chain of the same four levels, so VBN's start-up current is bounded in the same way and MBN holds VBN near 2.2 V at most while the start-up is on. A diode-connected 0.42/20 um pfet in MSV's place held VBN lower, but it turned off as SG rose and lifted the node between it and MS2 0.29 V over VDD. Only the short switches turn off, so no long channel traps charge when SG rises. SG starts at VSS at power-up and is held there by MCS, a 10/10 um nmos gate capacitor. Once M5 conducts, MPS, a second one-finger copy of M5 cascoded by MCPS, lifts SG to VDD and both switches sit at VSG = 0. The sense copy is taken on the pmos side because a copy of the nmos mirror also carries the start-up's own current. In a scratch run of an earlier draft with that sense, the start-up turned itself off before the VX branch conducted, and at sf, -40 C, 3.0 V the loop took 1.5 ms to recover. EN low removes the switches' supply, and MSR, a pmos diode from SG to EN, then pulls SG down to about one threshold above EN, so the next rising edge of EN re-arms the start-up. No start-up current is drawn from a sensor gate.

MSL, an off nfet_g5v0d10v5 of 4/0.5 um from SG to VSS, bleeds SG. With EN high and the loop dead, the sense path MPS and MCPS is off and leaks less than MSL, so SG falls and the start-up fires. The zero-current state is therefore no DC solution while EN is high, and an .op of the cell cannot land on it. In the live loop MSL takes a few pA from the sense copy's tens of nA, and SG stays within a few mV of VDD. Without MSL, the .op of the extracted cell found the dead loop at sf, 100 C and at ff, 100 C, and the line bench's .dc sweeps did at tt, ff and sf, 100 C, although the power-up runs at those points reached the live loop.

## Loop cut and parks

M5 and M6 take their sources from S5 and S6. The equal pfet_g5v0d10v5 switches MK5 (S5 to VX) and MK6 (S6 to VR), 0.42/2 um with their gates on ENB, carry I and K*I, so their drops cancel in VX - VR. They are weak on purpose. While the supply ramps up, EN and ENB both sit near half of it, the parks pull S5 and S6 toward VDD and the cut switches pass that into VX and VR, while NWS, held only by SN, lags. With 4/0.5 um switches VR rose 0.45 to 0.50 V over NWS at 4 to 5 us into the ramp (POL = 1, -40 C), and with 0.42/2 um switches no junction passed 0.3 V, in runs of the top cell with CLK high at power-up and no capacitance at VG besides the cell's own. When EN is low, the parks hold every node of a 1.8 V device near a rail, and the ties hold the sensors' inner nodes on NWS. Every park is a 0.42/0.5 um device, small so that it injects little charge at EN's edges.

| device | from | to | gate | effect while EN is low |
|---|---|---|---|---|
| MQGW, MQS5, MQS6, MQP6, MQPB, MQPS (pfet) | GW, S5, S6, P6, PB, PS | VDD | EN | M5, M6, MPB and MPS off with every terminal at VDD |
| MQY5 (pfet) | Y5 | VDD | EN | MCPB, MC6 and MCPS off |
| MQY6 (nfet) | Y6 | N8 | ENB | M8 a diode, so the mirror and sinks turn off at their own pace and Y6 keeps a DC path to VSS |
| MTM31, MTM41 (transmission gates, 1/0.5 um halves) | M3_1, M4_1 | NWS | nfet ENB, pfet EN | the sensors' inner series nodes follow the well |

VBN has no park. MBN discharges it slowly enough for its own inner nodes and those of the sinks to follow. A fast park of VBN and Y6 turns the long stacks off faster than their channels can drain, and the charge left behind held MN2's inner node 0.44 V below VSS at EN's fall (R39 of the same review). With VBN free, Y5 must be parked high. Without MQY5, MCPB can feed VBN while MC7 pulls Y5 down, and VBN can latch at VDD. EN low also removes the start-up's supply. In the extraction state the parks and ties are off and leak into nodes that carry tens of nA.

## Pins

| pin | function |
|---|---|
| VDD, VSS | supply, 3.0 to 3.6 V |
| NWS | sensor sources and their n-well; the whole loop current, 11*I, returns through it |
| VG | sensor gate of SCM12 (G12), the output: VO = V(VDD) - V(VG), loaded by at most 1 nA DC, sunk or sourced, and 0.2 pF to VSS |
| D2 | drain of M2 and the N*I sink |
| G34 | sensor gate of SCM34 |
| D4 | drain of M4 and the J*I sink |
| VX, VR | middle nodes of SCM12 and SCM34, for probing |
| EN | extraction enable: high arms and supplies the start-up and releases the parks, low parks the cell |
| ENB | complement of EN: low closes the loop cut MK5 and MK6 |

Y5, Y6, GW, VBN, SG, N7, N8, S5 and S6 are labelled in the layout for probing. The vo bench applies the 1 nA both ways, and the soa bench's run with 0.2 pF at VG met thin_oxide_voltage and junction_forward at every point ("modes: mode switches, and the top cell vth_extractor", section "Clocked runs and device safety").

## Schematic

The schematic is drawn in xschem (xschem/sbcs.sch, with the symbol xschem/sbcs.sym) from the PDK's device symbols. Every unit finger and every series level is an instance of its own, named GROUP_LEVEL_UNIT as in the sizing (M7_2_1 is the second level of M7), and every net carries a label, so the netlist keeps the names that the benches probe. `gable-bias netlist` writes W and L of each instance from the sizing and changes nothing else in the drawing. A drawing that does not hold exactly the sizing's devices is refused, and must be redrawn in xschem. The drawings of every cell and testbench were placed with xschem's own commands (instance, wire, text) in batch mode, one label on each device terminal, and the placing scripts were not kept. The drawings are the sources from then on.

`make` netlists the drawing with xschem in batch mode into build/views/cells/sbcs.spice. That netlist is the LVS schematic, the layout script draws from it, and `make check` reads the sizes back from it. signoff holds the committed cells/sbcs.spice and the committed drawing equal to the ones rebuilt. A test holds xschem's netlist equal to the tool's own netlist device by device (model, W, L and the four nets).

![sbcs schematic](figures/sbcs.svg)

The figure is written by `gable-bias schematic xschem/sbcs.sch --svg --into doc/figures` (`make views` copies it from build/).

## Sizing

`gable-bias size design/vth_extractor.toml` writes design/vth_extractor.sizing.toml. The target current is 40 nA at tt, 27 C, with if1 = 3, N = 1, if3 = 70, J = 8 and K = 1. Gate areas follow the kit's Pelgrom coefficients, and lengths beyond 20 um become series levels. The kit calibration k = 1.276 on S3 and S4 puts VSG1 = VTH at the ideal-sink crossing at tt, 27 C, where the loop then runs at 50.5 nA. The bias and start-up sizes come from the [bias] and [startup] tables of the design file, and MPB and MPS copy M5's finger. The tool sizes the start-up chain and the capacitors of the next section.

### Start-up chain and capacitors

MSC has the fewest levels whose current, with MS on (SG at VSS) and Y6 held at VSS, is at most the loop's whole current through NWS, (N + 1 + J + K) I = 440 nA, at tt, 27 C, 3.3 V. One ngspice run of the chain for 1 to 8 levels gives the currents below, so MSC has four levels.

| levels | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| current (nA) | 1545 | 774 | 515 | 386 | 308 | 256 | 220 | 192 |

A single long source in place of the chain drives about 1.5 uA into the mirror diode, the one-level figure above, so the loop would start with the whole mirror far above its current while MPB feeds VBN from VDD, and the cascodes would lift N2 and N4 past the limit of the 1.8 V sinks (R36 of the design review, "Review of the switched extractor in clocked operation").

When Y6 rises at a restart, the sinks' channels form level by level, and the charge that they take moves up the stack as a wave that can lift N4 far above a cascode that is already off. A MOS capacitor (nfet_g5v0d10v5, square, gate on the node, drain, source and bulk on VSS) therefore sits on the drain and on every inner node of M7, M8, MN2 and MN4. Each holds the inversion charge of one level of its group over the swing of the [caps] table:

C = units W L Cox n phi_t (sqrt(1 + if) - 1) / swing_v

with the mirror's design level (if = 4), its n from its extraction at tt, 27 C (1.429), swing_v = 0.5 V, and Cox = 3.9 epsilon_0 / toxe, where toxe is read from the PDK's tt model file of each device (4.148 nm for nfet_01v8, 11.6 nm for nfet_g5v0d10v5). The capacitors on PB and PS are pfet_g5v0d10v5 devices in VDD's well, with drain, source and bulk on VDD and the gate on the node, and hold eight times the gate capacitance of their cascodes MCPB and MCPS (the [caps] cascode_ratio and bias_device). PB floats from EN's rise until the loop starts, while MPB and MCPB are both off, and EN's edge and VBN's rise couple it over VDD. The capacitors go to VDD because PB and PS follow VDD: to VSS they held PB and PS near 1.5 V while VDD ramped on from a low supply, 2.1 V under VDD across MPB and MPS, whenever EN rose early in the ramp.

| capacitor | nodes | side (um) | capacitance (fF) |
|---|---|---|---|
| MCAPN7, MCAPM71, MCAPM72 | N7, M7_1, M7_2 | 3.92 | 45.7 |
| MCAPN8, MCAPM81, MCAPM82 | N8, M8_1, M8_2 | 3.92 | 45.7 |
| MCAPN2, MCAPMN21, MCAPMN22 | N2, MN2_1, MN2_2 | 3.92 | 45.7 |
| MCAPN4, MCAPMN41, MCAPMN42 | N4, MN4_1, MN4_2 | 11.08 | 365 |
| MCAPPB, MCAPPS | PB, PS | 12.65 | 470 |

The sizing file's notes give every figure of both rules (chain_1_na to chain_8_na, chain_levels, mirror_n, cap_*_um). tests/test_mends.py holds the rules against hand values and the chain's currents against 1/levels.

`gable-bias check` reads the sizes back from the drawing's netlist and solves the loop at every corner and temperature in two ways: by the UICM with the committed k, and by ideal-sink ngspice runs of the drawn sensors. M1 and M5 are extracted at each point. A point fails where either gives abs(VO - VTH) above 25 mV, and the check refuses a sizing with R12 <= R34. In the CI run of commit e521946 it gave:

| corner | VO - VTH, UICM, -40 / 27 / 100 C (mV) | VO - VTH, ideal-sink, -40 / 27 / 100 C (mV) |
|---|---|---|
| tt | -0.05 / -0.06 / -0.08 | +15.86 / -0.06 / -13.44 |
| ss | -0.05 / -0.06 / -0.08 | +15.99 / +0.09 / -13.23 |
| ff | -0.05 / -0.06 / -0.08 | +15.73 / -0.21 / -13.67 |
| sf | -0.05 / -0.06 / -0.08 | +15.99 / +0.09 / -13.19 |
| fs | -0.05 / -0.06 / -0.08 | +15.73 / -0.23 / -13.76 |

The UICM figure depends on I/ISH alone, so it stays at if1 = 2.997 and cannot see the temperature slope of the kit's sensor pairs. The ideal-sink figure does, and it lies within 0.3 mV of the extracted .op at the points of the table below. The Wilson offset is zero at every point because M6 is drawn at exactly K times M5.

`gable-bias predict` also writes predictions/vth_extractor.headroom.csv. For each cascode and mirror group it gives vds and the model's vdsat of the group's top device (the level whose drain is the group's drain) at 3.0 V, ss and sf, -40 C, with fresh sensors and with delvto -0.4 V added to each sensor. The run opens the loop at the ideal-sink crossing: VX, VR, D2 and D4 are held at the crossing's voltages and the VX branch ends in an ideal sink of I. `gable-bias extract --delvto` gives the VTH of a dosed device, and the predictions carry the dosed VTH of M1 at every corner and temperature.

## Results

All figures in this section come from the signoff run of `.ci/run` on a clean clone of main at commit e521946, on the extracted layout (Magic, parasitic capacitance), unless a row names another run.

The line and noise testbenches are xschem drawings (xschem/benches/line.sch and noise.sch), with their .control blocks in the drawings' code blocks. `make` netlists them into build/benches/, and signoff runs those decks. The command benches (vo, startup, track and mob) take the instance line of sbcs and its ties from the drawing xschem/benches/sbcs_dut.sch, and the phase bench takes the top cell's from xschem/benches/vth_extractor_dut.sch, each netlisted the same way. The netlisted line and noise decks hold the same cards as the decks that signoff ran before the drawings, apart from the title line, and at tt, 27 C, 3.3 V they print the same figures to all 13 digits (a run of both forms outside signoff, with the PDK's model include and the committed cells/sbcs.spice).

### VO against VTH

The tables of vo_error_mv, headroom_mv and settle_ms come from the signoff run of `make` at commit 352942c, the first with the clocked-hazard mends. The prose figures around them come from the signoff run of `.ci/run` on a clean clone at commit c08afe1, the first with the loop cut, the parks and MSL, whose tables lay within 0.12 mV, 0.5 mV and 0.021 ms of these. vo_error_mv is the worst abs(VO - VTH) over eight runs at each point: the .op and VO 1 ms after a power-up ramp of 10 us, each with the 1 nA load sunk and sourced, at 3.3 V with fresh sensors against the tool's VTH, and the same four at 3.0 V with dosed sensors against the tool's dosed VTH. The limit is 25 mV.

| corner | -40 C | 27 C | 100 C |
|---|---|---|---|
| tt | 18.46 | 2.63 | 14.21 |
| ss | 18.57 | 2.77 | 14.00 |
| ff | 18.34 | 2.50 | 14.43 |
| sf | 18.57 | 2.75 | 13.96 |
| fs | 18.34 | 2.50 | 14.55 |

The worst point is ss, -40 C, where the dosed runs give 18.57 mV (18.53 mV at c08afe1). At c08afe1 the fresh .op gives 16.17 mV and the power-up 16.13 mV. At every point the power-up figure lies within 0.04 mV of the .op figure. VX - VR stays within 23 uV (sf, 100 C). The loop current is the NWS current less the 1 nA load, over 11. Its least value over the .op runs of a point runs from 45.3 nA (sf, -40 C, dosed sensors at 3.0 V) to 50.5 nA (fs, 100 C). The figures at 100 C lie about 0.6 mV above those of the cell before the cut and parks, with a loop current 0.8% lower at fs, 100 C. The table below keeps the figures of that earlier run.

| point | tool, ideal-sink crossing (VO - VTH) | extracted .op, abs(VO - VTH) | tool, dosed at 3.0 V | extracted, dosed at 3.0 V |
|---|---|---|---|---|
| ss, -40 C | +15.99 | 16.18 | +18.35 | 18.54 |
| tt, 27 C | -0.06 | 0.25 | +2.34 | 2.59 |
| fs, 100 C | -13.76 | 14.01 | -10.91 | 11.19 |

The error is mostly the temperature slope of about -0.21 mV/K that the ideal-sink crossings of the sensor pairs show too, so it comes from the kit's sensor SCMs against the gm/ID VTH. Dosed sensors move VO - VTH by about +2.4 mV at every point.

### Headroom

headroom_mv is the least vds - vdsat over the top devices of M5, M6, MC5 to MC8, MCN2, MCN4, M7, M8, MN2, MN4, MPB, MCPB and MBN, at 3.0 V with fresh and with dosed sensors. The project's own row holds it at 100 mV or more at every corner and temperature, which covers the required points (ss and sf at -40 C).

| corner | -40 C | 27 C | 100 C |
|---|---|---|---|
| tt | 123.5 | 163.4 | 152.3 |
| ss | 131.7 | 173.3 | 155.6 |
| ff | 116.4 | 154.8 | 147.5 |
| sf | 121.3 | 160.8 | 127.6 |
| fs | 125.7 | 166.1 | 177.1 |

At -40 C the least headroom is M8's (M7, MN2 and MN4 lie within 2 mV of it). At 100 C it is MC8's. At the required points the tool predicts, from its opened-loop run, and the extracted layout gives:

| group | tool, ss -40 C | extracted, ss -40 C | tool, sf -40 C | extracted, sf -40 C |
|---|---|---|---|---|
| M7 | 132.6 | 131.5 | 121.9 | 121.0 |
| M8 | 132.5 | 131.5 | 121.9 | 121.0 |
| MC7 | 426.6 | 431.2 | 363.0 | 365.5 |
| MC8 | 399.6 | 400.5 | 366.1 | 366.8 |

The tool's figures are the least of the fresh and dosed runs. tests/test_bias_and_startup.py holds every group of the tool's table against an .op of the drawn cell at ss, -40 C (fresh) and sf, -40 C (dosed), where they agree within 0.06 mV.

### Start-up

settle_ms is the time after the 10 us power-up ramp until abs(VO - final) <= 2 mV holds to the end of a 3 ms run, where final is the .op VO of the same deck. The startup bench ramps to 3.0, 3.3 and 3.6 V with fresh and with dosed sensors and prints the worst.

| corner | -40 C | 27 C | 100 C |
|---|---|---|---|
| tt | 0.188 | 0.188 | 0.194 |
| ss | 0.195 | 0.193 | 0.200 |
| ff | 0.183 | 0.185 | 0.189 |
| sf | 0.193 | 0.191 | 0.198 |
| fs | 0.185 | 0.182 | 0.190 |

The slowest case is 3.0 V with dosed sensors at every point. The start-up chain limits the start-up current to the loop's own, which lengthens settle_ms by up to 0.021 ms against c08afe1. The phase form, from the start of an extraction phase, needs the clock and is pending.

In the live state the start-up switches sit at VSG = 0. At ff, 100 C, 3.6 V the tool's UICM figure for MS and MS2 together is 5.67 pA, and the .op of the drawn cell in tests/test_bias_and_startup.py gives 18.0 pA. The UICM leaves out the drain-induced lowering of the 0.5 um switches with 2.9 V across them, so the two differ by 3.2 times (tests/misses.txt). Both are below 2e-4 of the loop current, and the test holds the .op figure below 1e-3 of it. The former 0.42/20 um sources leaked 8.09 fA by the same .op.

The first core's start-up is kept as tests/cases/first_core.spice. The vo bench on it at ss, -40 C gives 16.14 mV at the .op and 1523 mV 1 ms after power-up, so the power-up judgement catches its dead start (tests/test_benches.py).

### Supply line

vo_line_pct is the larger spread of VO over two .dc sweeps of VDD, 3.0 to 3.6 V and back, as a share of VO at 3.3 V (the testbench xschem/benches/line.sch, 1 nA sunk at VG). The limit is 1%. The tool's figure is the spread of the ideal-sink crossings at 3.0 and 3.6 V. Figures from the signoff run of `.ci/run` at commit 55276ee, in percent.

| corner | -40 C | 27 C | 100 C | tool, -40 / 27 / 100 C |
|---|---|---|---|---|
| tt | 0.00229 | 0.00188 | 0.00194 | 3.7e-05 / 5.8e-05 / 8.1e-05 |
| ss | 0.00222 | 0.00181 | 0.00185 | 3.6e-05 / 5.7e-05 / 7.9e-05 |
| ff | 0.00237 | 0.00197 | 0.00205 | 3.9e-06 / 5.9e-05 / 8.3e-05 |
| sf | 0.00241 | 0.00185 | 0.00182 | 3.6e-05 / 5.6e-05 / 7.7e-05 |
| fs | 0.00225 | 0.00195 | 0.00211 | 5.6e-09 / 6.1e-05 / 4.5e-07 |

The worst point is sf, -40 C. The two sweeps agree within 0.00004%, so VO shows no hysteresis. The ideal sinks have no output conductance, so the tool's figure holds only the sensors' own supply dependence and lies 30 times or more below the bench (tests/misses.txt). Both are far below the limit.

### Tracking

The track bench finds the sensors in the extracted netlist (pfet_g5v0d10v5 on bulk NWS, gate VG or G34), steps every sensor's delvto by 0, -0.1, -0.2, -0.3 and -0.4 V added to its own value, reads each value back and runs an .op at each step. slope is the one of the four 100 mV slopes dVO/d|delvto| that lies farthest from 1, which the limits 0.97 and 1.03 judge first. The bench runs at 3.3 V for the specification's row and at 3.0 V for the project's row vo_track_3v0. Figures from the same run.

| corner | -40 C | 27 C | 100 C | tool, -40 / 27 / 100 C |
|---|---|---|---|---|
| tt | 1.0064 | 1.0068 | 1.0081 | 1.0063 / 1.0068 / 1.0081 |
| ss | 1.0063 | 1.0068 | 1.0080 | 1.0063 / 1.0067 / 1.0080 |
| ff | 1.0064 | 1.0069 | 1.0082 | 1.0063 / 1.0068 / 1.0082 |
| sf | 1.0063 | 1.0067 | 1.0079 | 1.0062 / 1.0067 / 1.0079 |
| fs | 1.0064 | 1.0069 | 1.0083 | 1.0064 / 1.0069 / 1.0083 |

The slopes run from 1.0060 (sf, -40 C, last step) to 1.0083 (fs, 100 C, first step). At 3.0 V they equal the 3.3 V slopes to the fourth decimal. The tool's column is the greatest slope of its ideal-sink crossings with the same delvto steps, and it lies within 0.0001 of the bench at every point.

### Mobility

The mob bench sets mulu0 = 0.9 on every sensor, reads it back (1 before, 0.9 after) and prints vo_shift_pct, the VO shift as a share of VO. The run fails unless the loop current falls by 5 to 15%, because ISH follows mobility. It fell by 10.06 to 10.08% at every point. The limit is 0.5%. Figures from the same run, in percent.

| corner | -40 C | 27 C | 100 C | tool, -40 / 27 / 100 C |
|---|---|---|---|---|
| tt | 0.00359 | 0.00426 | 0.00439 | 0.00172 / 0.00177 / 0.00188 |
| ss | 0.00344 | 0.00409 | 0.00418 | 0.00163 / 0.00172 / 0.00178 |
| ff | 0.00375 | 0.00445 | 0.00461 | 0.00180 / 0.00185 / 0.00198 |
| sf | 0.00331 | 0.00392 | 0.00400 | 0.00156 / 0.00164 / 0.00176 |
| fs | 0.00390 | 0.00465 | 0.00485 | 0.00189 / 0.00196 / 0.00210 |

The worst point is fs, 100 C (0.052 mV). The tool predicts the loop current's fall within 1% (-9.97% against -10.07% at tt, 27 C) but the VO shift only to a factor of about 2.4 with the same sign, because its ideal sinks hold the mirror ratios exact while the current falls (tests/misses.txt).

### Noise

vo_noise_uvrms is the noise of V(VDD) - V(VG) integrated from 1 Hz to 1 kHz by .noise at tt, 27 C (the testbench xschem/benches/noise.sch). The deck keeps every device's density squared with its sign and fails on a negative or NaN density. The limit is 300 uV.

| figure | uVrms | source |
|---|---|---|
| bench, extracted layout | 39.64 | signoff run at commit 55276ee |
| tool, total | 51.73 | predictions/vth_extractor.csv, tt, 27 C |
| tool, thermal part | 40.40 | same |
| tool, flicker part | 32.31 | same |

The tool's hand model gives each of M1 to M8, MN2 and MN4 a UICM gm, an ACM thermal term and a flicker term with the kit's KF and EF from a one-device .noise run, and sums them through the small-signal gains of the loop. The largest shares are M7 (37%), M8 (18%), M5 and M6 (14% each). It reads 31% above the bench, mostly because its gains run 1.2 to 1.4 times those of an ac run of the cell (tests/test_noise.py, with M4's gain as a listed miss). MCS, the only fully-on nfet_g5v0d10v5, sits at VDS = 0 and gives a positive density.

### Loop current in every bench

Every bench prints loop_current_ratio, the least loop current of its .op runs (the NWS current less the 1 nA load, over 11) over the tool's i_cal_na, and a row of the project's configuration holds each at 0.5 or more. In the same run the least was 0.890 (mob, sf, -40 C, with mulu0 = 0.9) and 0.923 among the benches that keep the sensors' mobility (fs, 100 C).

### Planted faults

The fault check of the signoff run of `make` at commit 352942c plants each patch of tests/faults/ in a copy of the project and its build. Since the schematics are drawn in xschem, both patches change the drawing xschem/sbcs.sch, so the wide M1 reaches the LVS schematic, the layout and `make check` alike. Both were carried onto the drawing with the clocked-hazard mends, and the caught messages are those of the earlier drawing. The wide M1's vo_error spans 85.7 to 166.6 mV, against 86.1 to 164.1 mV before the mends, because the layout around it changed.

| fault | entry | caught by |
|---|---|---|
| M1 twice as wide (W = 38.34 um) | m1_twice_wide, layout redrawn | spec:vo_error, 85.7 to 166.6 mV at all 15 points (fs, 100 C worst) |
| M1 twice as wide | m1_twice_wide_check, `make check` | the check's own failure, "past 25 mV" (-121.95 mV by the UICM at tt, 27 C) |
| SCM12 and SCM34 swapped whole, with N and J | scm_swapped_whole, `make check` | the refusal "unstable: R12 = 0.058 <= R34 = 0.250" |

### Layout

The layout is drawn by layout/sbcs.tcl with the shared library layout/lib.tcl (the modes document gives the library) from the netlist that xschem writes of the drawing. The sensors fill the top row in their own NWS well. The nine units of M5 and the nine of M6 are interleaved about one unit of MPB in the order ABBAABBAA MPB BBABAABBA, so the two centroids coincide (43.130 um from the row's left end in both). The other groups, the start-up chain, ties and capacitors included, are packed in rows by well. In the signoff run of `make` at commit 352942c the cell is clean in DRC (Magic full rules and the kit's KLayout deck) and LVS (117 devices, 11 ports), and its bounding box is 175.47 x 244.74 um, 42,942 um2. Before the clocked-hazard mends it was 169.17 x 179.34 um, 30,337 um2 (94 devices).

### Clocked runs

The extracted top cell was run through power-up and both phase changes at five points, 3.0 and 3.6 V, both POL, after the clocked-hazard mends. Every node of sbcs and modes stayed within the limits. The worst voltage across a 1.8 V device was 1.363 V (N7 to VSS at power-up, ss, -40 C, 3.6 V, POL = 1), and the worst forward bias 0.226 V (SG1G of modes over VDD at TI's fall, fs, 100 C, 3.6 V, POL = 0). "modes: mode switches, and the top cell vth_extractor" gives the runs and every point's figures.

## Not run

The supply and mismatch benches and the clocked forms of vo and startup are not built (signoff/pending). The soa bench judges sbcs inside the clocked top cell ("modes: mode switches, and the top cell vth_extractor", section "Clocked runs and device safety"). The clocked runs above were made outside signoff at five of the fifteen points. The vo_error, headroom and settle_ms tables, the planted faults and the layout come from the signoff run of `make` at commit 352942c. The other tables of the Results section and the prose figures around them come from the runs they name, which measured the cell before the loop cut, the parks and MSL, or before the clocked-hazard mends. They were not run again for this text.
