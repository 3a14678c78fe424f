# clock: the ordered control signals of the mode switches

The cell clock makes the control inputs of the cell modes from CLK, a 500 Hz square wave from outside, and POL, the static irradiation polarity. CLK high is extraction and CLK low is irradiation. The cell puts a gap between the signals that change at each edge of CLK, so that the loop is cut before the sensor nodes are tied, the gates are held before the well moves, and SN and SNL are never on together. Every device is a g5v0d10v5 device, because every signal swings the whole supply. The logic is static CMOS, so the cell draws no static current, and the delays come from long-channel inverters loaded by MOS capacitors. The cell holds no ideal element.

## Order of events

Each event is the signal's crossing of VDD/2.

| CLK edge | events, in order |
|---|---|
| fall | EN falls, a gap, TI rises. With POL = 1 a gap later SNB rises (SN opens), and after the break-before-make delay NL rises |
| rise | with POL = 1 NL falls, and after the break-before-make delay SNB falls (SN closes), a gap, TI falls. Then in both polarities a gap later EN rises |

With POL = 0, SNB and NL stay low, and TI falls at CLK's rise with EN a gap after it. The gates are therefore held from a gap before NWS moves until a gap after it is back on VDD.

## Circuit

The order comes from five delay stages and the gates that combine their outputs with CLK. R is CLK inverted, and a D in front of a name is that signal after its stage (DSN2 is SNB after the short stage BS).

| output | made as | effect |
|---|---|---|
| ENB, EN | ENB = NAND(CLK, not DTI) | EN falls at CLK's fall, and rises only once TI has been low for a gap |
| TI, TIB | TI = DENB and (R or DSNB) | TI rises a gap after EN falls, and at CLK's rise it waits for SN to have been closed for a gap |
| SNB | SNB = POL and DTI and (R or DNL) | SN opens a gap after TI rises, and at CLK's rise it waits for NL to have been low for the short delay |
| NL | NL = POL and DSN2 and R | NL rises the short delay after SN opens, and falls at once at CLK's rise |
| T0 | T0 = TI and not POL | holds G12 and G34 at VSS in NGI |
| T1B | T1B = not (TI and POL) | holds G12 and G34 at VDD in PGI |

A stage is a slow inverter, its node loaded by an nmos and a pmos capacitor, and a restoring inverter. The slow inverter is two series stacks of 0.42/20 um devices. In the three gap stages (DE, DT and DS) the nmos stack has ten levels and the pmos stack four, which carry about the same current, and in the two break-before-make stages (BN and BS) the stacks have three and one. A rising input discharges the node through the nmos stack and a falling one charges it through the pmos stack, so each gap of the order of events is set by one stack.

| gap or break | stage | edge of its node |
|---|---|---|
| EN falls to TI rises | DE | fall (nmos) |
| TI rises to SN opens | DT | fall (nmos) |
| SN closes to TI falls | DS | rise (pmos) |
| TI falls to EN rises | DT | rise (pmos) |
| SN opens to NL rises | BS | fall (nmos) |
| NL falls to SN closes | BN | rise (pmos) |

The capacitors are units of 5/5 um, one nfet with source, drain and bulk on VSS and one pfet on VDD, with their gates on the node. The restoring inverter is 0.42/20 um, and the logic gates are 1/4 um nfets and 2/4 um pfets. Both are long so that the slow edges at their inputs draw little crossbar current. The pmos stacks are as narrow as the nmos ones for the same reason of current: every stack's gate is charged once a period from the supply. In a scratch run of the schematic at ff, 100 C, 3.6 V, an earlier sizing with 1.26 um pmos stacks of ten levels, 0.42/8 um restoring inverters and 1 um logic drew 32.7 nA over a period, and this one draws 18.9 nA.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| CLK | in | 500 Hz, high for extraction |
| POL | in | irradiation polarity, 0 for NGI and 1 for PGI; static |
| EN, ENB | out | extraction enable of sbcs and of the diode switches in modes |
| TI, TIB | out | ties of VX, VR, D2 and D4 to NWS |
| T0 | out | gate hold to VSS (NGI) |
| T1B | out | gate hold to VDD (PGI), active low |
| SNB | out | gate of SN, the well's switch to VDD; SN is open while SNB is high |
| NL | out | gate of SNL, the well's switch to VSS |

CLK must swing from rail to rail. The clock bench drives it with edges of 100 ns, and slower edges were not run. POL must change only while CLK is high, because SNB and NL both follow POL at once and a change of POL in irradiation would close SN while NL falls. When CLK stops, the cell holds the state of its last level indefinitely (extraction while CLK is high, irradiation of the polarity POL while it is low), because every node is driven and none is dynamic.

## Schematic

The schematic is drawn in xschem (xschem/clock.sch, symbol xschem/clock.sym) as the other cells are, with W and L written by `gable-bias netlist`.

![clock schematic](figures/clock.svg)

The figure is written by `gable-bias schematic xschem/clock.sch --svg --into doc/figures`.

## Sizing and predictions

`gable-bias size` sizes the stages from the [clock] table of the design file. The tool runs one ngspice process a corner, in which the stage stacks carry their current with the gate on and the drain swept from 0 to VDD, the restoring inverter is swept for its switching point, and one capacitor unit of each kind is swept for its gate charge. The delay of a node's edge is then the charge its gates take between the rail and the switching point over the stack's current, integrated along the swing (t = integral of dQ / I). At tt, 27 C and 3.3 V the tool takes the number of capacitor units whose mean of the two edges lies nearest 4 us for a gap stage and 400 ns for a break stage. It chose 9 units for a gap stage and 3 for a break stage.

`gable-bias predict` writes every gap and break at every corner, temperature and supply of 3.0, 3.3 and 3.6 V into predictions/vth_extractor.clock.csv, and fails where a gap leaves 1 to 20 us or a break is under 100 ns.

## Results

The clock bench (benches/clock.py) runs the extracted clock with the extracted modes as its load, over two periods of CLK at 500 Hz (CLK high from the start, falling at 1 and 3 ms and rising at 2 and 4 ms, edges of 100 ns), at VDD = 3.0 and 3.6 V and POL = 0 and 1, four transients in one ngspice process. It fails when EN and TI are both above VDD/2, when SN and SNL are both on (VDD - V(SNB) and V(NL) both above 0.5 V), and when an event is missing or comes twice. The figures come from the signoff run of `.ci/run` on a clean clone at commit 99f750c. Each is the worst of the four transients at its point.

| corner, temperature | gap_min (us) | gap_max (us) | bbm (ns) | clock_idd (nA) |
|---|---|---|---|---|
| tt, -40 C | 4.34 | 6.32 | 669 | 23.2 |
| tt, 27 C | 5.55 | 7.99 | 843 | 25.3 |
| tt, 100 C | 6.64 | 10.40 | 1006 | 28.1 |
| ss, -40 C | 4.98 | 7.21 | 760 | 22.8 |
| ss, 27 C | 6.28 | 9.20 | 955 | 24.9 |
| ss, 100 C | 7.51 | 11.88 | 1138 | 27.7 |
| ff, -40 C | 3.83 | 5.58 | 594 | 23.7 |
| ff, 27 C | 4.94 | 7.04 | 750 | 25.8 |
| ff, 100 C | 5.93 | 9.22 | 897 | 28.6 |
| sf, -40 C | 4.24 | 6.59 | 688 | 23.1 |
| sf, 27 C | 5.66 | 8.03 | 862 | 25.2 |
| sf, 100 C | 6.74 | 10.13 | 1024 | 28.0 |
| fs, -40 C | 4.29 | 6.12 | 652 | 23.3 |
| fs, 27 C | 5.44 | 8.27 | 825 | 25.4 |
| fs, 100 C | 6.55 | 10.73 | 990 | 28.2 |
| limit | at least 1 | at most 20 | at least 100 | at most 50 |

gap_min and bbm are least at ff, -40 C and 3.6 V, and gap_max is greatest at ss, 100 C and 3.0 V, the same points at which the tool predicts them, but the tool's figures are short.

| figure | tool, worst point | bench, worst point | bench over tool |
|---|---|---|---|
| gap_min | 2.39 us | 3.83 us | 1.60 |
| gap_max | 7.09 us | 11.88 us | 1.68 |
| bbm | 224 ns | 594 ns | 2.65 |

On the schematics at tt, 27 C, 3.3 V (tests/test_clock_bench.py) the bench gives 1.22 to 1.33 times the tool's gaps and 1.56 to 1.62 times its breaks, and the test holds that ratio between 1.1 and 1.7. The tool leaves out the stacks' own channel charge and every wiring capacitance, which weigh most in the small break stages, so its prediction is a lower bound rather than an estimate. It still places every gap and break within the bounds with room to spare.

No order was broken, no overlap was found and no event was missing at any point. The mean supply current over a period at 3.6 V is greatest at ff, 100 C (28.6 nA), against 50 nA. Much of it is the charge of the stage capacitors and of the stacks' gates, which every period takes once from the supply, so narrowing the pmos stacks lowered it (see Circuit).

## Timing

![clock timing diagram](figures/clock_timing.svg)

The diagram is drawn by `benches/clock_figure.py --netlist build/extracted/clock.spice --load build/extracted/modes.spice` from one run of the clock bench's deck at tt, 27 C, 3.3 V, POL = 1, on the clock and modes cells as Magic extracted them (`signoff extract signoff/vth_extractor.toml clock` and `modes`) from the layouts of the commit that added this figure. In that run the gaps were 6.75, 7.03, 6.34 and 6.64 us and the two breaks 1124 and 962 ns.

## Layout

layout/clock.tcl draws the cell with the layout library in 19 rows of one well kind each, about five stack levels long, so the nmos stacks of the gap stages take two rows each. The bounding box is 138.1 x 228.7 um (31,580 um2). About half of the height is routing channel, because the library gives every net of a row a track of its own. The cell is clean in DRC (Magic full rules and the PDK's KLayout deck) and LVS (172 devices, 12 ports) in the signoff runs listed below.

## Not run

- The clock is placed in the top cell vth_extractor, where the phase bench holds CLK and POL at DC and fails unless EN, TI, SNB and NL settle at the rails of each state ("modes: mode switches, and the top cell vth_extractor", section Results), and the soa bench runs it through power-up and both phase changes and judges its junctions with every other cell's (same document, section "Clocked runs and device safety"). The clocked vo, startup and supply benches of the top cell are still pending.
- The clock bench starts with VDD already up. The clock's power-up was run only within the top cell, by the phase bench's ramp at two points, where the inner nodes of the DE stage's nmos stack fall up to 0.75 V below VSS (same document, section Power-up), and by the soa bench's ramps with CLK high.
- The bench judges CLK, EN, TI, SNB and NL. ENB, TIB, T0 and T1B follow through one gate each and are not judged.
- CLK edges slower than 100 ns, and mismatch, were not run.
- The overlap check does not fail a copy of the cell without the stage DE, because EN still falls about 20 ns before TI rises. gap_min fails that copy instead, and the test that asks for the overlap check to fail is a listed miss.
