# clock: the ordered control signals of the mode switches

The cell clock makes the control inputs of the cell modes from CLK, a 500 Hz square wave from outside, and POL, the static irradiation polarity. CLK high is extraction and CLK low is irradiation. The cell puts a gap between the signals that change at each edge of CLK, so that the loop is cut before the sensor nodes are tied, the gates are held before the well moves, and SN and SNL are never on together. Every device is a g5v0d10v5 device, because every signal swings the whole supply. The logic is static CMOS, so the cell draws no static current, and the delays come from long always-on channels that charge MOS capacitors. The cell holds no ideal element.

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

A stage is a slow inverter, its node loaded by an nmos and a pmos capacitor, a restoring inverter and a buffer. The slow inverter's input drives only two switches of 0.42/2 um at the node, and each switch reaches its rail through a chain of 0.42/20 um devices whose gates sit on the far rail, so the chains are always on and never switch. In the three gap stages (DE, DT and DS) the nmos chain has ten levels and the pmos chain four, which carry about the same current, and in the two break-before-make stages (BN and BS) the chains have three and one. A rising input discharges the node through the nmos switch and chain, and a falling one charges it through the pmos side, so each gap of the order of events is set by one chain. Each stage inverts three times, so it takes the complement of the signal that it delays: DE takes EN and gives DENB, DT takes TIB, DS and BS take SNBB, and BN takes NLB.

| gap or break | stage | edge of its node |
|---|---|---|
| EN falls to TI rises | DE | rise (pmos) |
| TI rises to SN opens | DT | rise (pmos) |
| SN closes to TI falls | DS | fall (nmos) |
| TI falls to EN rises | DT | fall (nmos) |
| SN opens to NL rises | BS | rise (pmos) |
| NL falls to SN closes | BN | fall (nmos) |

At c4ca55a the slow inverter was two series stacks of the same long devices, all with their gates on the input. A long channel that a fast edge turns off cannot drain in time, because the logic drives the gates in tens of ns while the stack needs hundreds of ns, so its charge stays on the inner nodes between levels. Those nodes have a few fF each, and the charge pushed them past their rail until the well junction clamped them, up to 1.04 V in the clock bench (see Results). In the present form only the switch turns off. Its channel charge is small, and it lands on the stage node, which carries the capacitors, and on the chain's top node, which the chain's own channel holds. The current is that of the former stack with its gates on, less the switch's drop. The switch is 2 um long, not the kit's 0.5 um, because an off switch holds the whole supply: with 0.5 um switches the schematic leaked up to 5.4 nA at sf, 100 C, 3.6 V in a scratch .op, and with 2 um ones 0.31 nA. At that length the switch takes 1 to 3 % of a gap stage's edges and 11 % of the pmos edge of a break stage, whose chain has a single level.

The capacitors are units of 5/5 um, one nfet with source, drain and bulk on VSS and one pfet on VDD, with their gates on the node. The restoring inverter is 0.42/20 um, long and narrow so that the slow edge of the node draws little crossbar current, and it drives only the buffer, a logic inverter. The buffer holds the stage's output firmly against the logic that it drives, whose inner nodes move under its gates. The cell of c4ca55a had no buffers, and there the output of BS's restoring inverter (DSN2) was lifted 0.43 V over VDD as NL's gate switched at CLK's rise, in a scratch 3 ms run of its extracted netlist at sf, -40 C, 3.6 V, POL = 1.

The logic gates are 0.5/2 um nfets and 1/2 um pfets, the W/L of the 1/4 and 2/4 um devices of c4ca55a, with a quarter of their channel charge. Four rules keep the logic's own nodes within the rails. Each mends a node that was past 0.3 V before it, in scratch runs of the bench's transients on the schematic netlist with junction areas added by hand:

- In every nmos stack the input that turns off last sits at the output, and the one that turns off first nearer VSS, so that no device turns off beside an inner node that floats at VSS. ENB's gate has DTIB at the output and CK at VSS, TIB's gate has DENB at the output, and SNBB's has DTI at the output and POL at VSS.
- In NL's gate R must sit at the output, because with POL = 0 DSN2 never turns on and R alone switches. With POL = 1, DSN2 then turns off after R with GN1 floating above it, so POL's device between them is 2/4 um, and its channel keeps GN1 and GN2.
- TIB's and SNBB's gates, whose inner nodes float through the extraction phase and take the edges of the power-up, are 0.5/1 and 1/1 um, and so is NL's gate except POL's device. T0's pfet on TIB is 1/1 um and sits at T0 with POL's pfet at VDD, so that TIB's edge leaves little charge on T0 and none on a floating G01.
- The stage outputs reach the logic through the buffers only.

Two more devices serve the power-up and the load. NL carries one capacitor unit to VSS (INC). While the supply ramps through the span where no gate switches, every node of the cell sits near a fixed share of VDD, and NL sat near half of it while SN was half on, which the bench's overlap check failed at ss, -40 C (NL 0.53 V at 3.9 us). With the unit NL stays under 0.4 V there. TI's driver IT is four times the logic size (2/2 and 4/2 um), because TI's track lies beside NWS's in modes, 18 fF, and NWS's return at CLK's rise lifted TI 0.39 V over VDD through a logic-size driver in the bench. Against the bench's figures in this document at commit 5d3bfa5, before them, the gaps moved by at most 0.02 us and the breaks by at most 6 ns. The tool's prediction leaves both devices out.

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

`gable-bias size` sizes the stages from the [clock] table of the design file. The tool runs one ngspice process a corner, in which each stage's switch and chain carry their current with every gate on and the drain swept from 0 to VDD, each chain is swept once more without its switch, the restoring inverter is swept for its switching point, and one capacitor unit of each kind is swept for its gate charge. The delay of a node's edge is then the charge its gates take between the rail and the switching point over the stage's current, integrated along the swing (t = integral of dQ / I). At tt, 27 C and 3.3 V the tool takes the number of capacitor units whose mean of the two edges lies nearest 4 us for a gap stage and 400 ns for a break stage. It chose 8 units for a gap stage (9 at c4ca55a) and 3 for a break stage. The same runs without the switches give the switch's share of each edge, largest on the pmos edge of a break stage (10.9 %), and the tool refuses a switch whose share is over 15 %.

`gable-bias predict` writes every gap and break at every corner, temperature and supply of 3.0, 3.3 and 3.6 V into predictions/vth_extractor.clock.csv, and fails where a gap leaves 1 to 20 us or a break is under 100 ns. The least gap is 2.16 us and the least break 248 ns, both at ff, -40 C, 3.6 V, and the greatest gap 6.41 us at ss, 100 C, 3.0 V.

## Results

The clock bench (benches/clock.py) runs the extracted clock with the extracted modes as its load at VDD = 3.0 and 3.6 V and POL = 0 and 1, four transients in one ngspice process with gear integration. Each transient starts with a power-up, VDD rising from 0 in 10 us with CLK high, and then runs two periods of CLK at 500 Hz (falling at 1 and 3 ms and rising at 2 and 4 ms, edges of 100 ns). The bench fails when EN and TI are both above VDD/2, when SN and SNL are both on (V(VDD) - V(SNB) and V(NL) both above 0.5 V), when a state is wrong 200 us after the start, and when an event is missing or comes twice. forward_v is the largest forward bias of any drain or source junction of the clock cell against its own well or substrate over the four transients, clamped at 0, and the run's log names the junction, the device and the time of the worst.

The figures come from the signoff run of `make` at commit b0ac993, with NL's capacitor and the stronger TI driver below, and with the mended modes as the load. Each is the worst of the four transients at its point.

| corner, temperature | gap_min (us) | gap_max (us) | bbm (ns) | clock_idd (nA) | forward_v (V) |
|---|---|---|---|---|---|
| tt, -40 C | 3.33 | 5.12 | 590 | 21.0 | 0.194 |
| tt, 27 C | 4.53 | 6.31 | 740 | 23.5 | 0.181 |
| tt, 100 C | 5.42 | 7.67 | 879 | 26.9 | 0.174 |
| ss, -40 C | 3.85 | 5.89 | 677 | 20.3 | 0.217 |
| ss, 27 C | 5.16 | 7.24 | 847 | 22.8 | 0.178 |
| ss, 100 C | 6.16 | 8.76 | 1003 | 25.9 | 0.179 |
| ff, -40 C | 2.93 | 4.49 | 519 | 21.7 | 0.186 |
| ff, 27 C | 4.01 | 5.56 | 653 | 24.4 | 0.184 |
| ff, 100 C | 4.81 | 6.80 | 779 | 28.0 | 0.178 |
| sf, -40 C | 3.27 | 5.30 | 606 | 21.1 | 0.189 |
| sf, 27 C | 4.54 | 6.50 | 757 | 23.7 | 0.186 |
| sf, 100 C | 5.49 | 7.54 | 896 | 27.2 | 0.180 |
| fs, -40 C | 3.42 | 4.95 | 575 | 21.0 | 0.200 |
| fs, 27 C | 4.45 | 6.14 | 724 | 23.5 | 0.177 |
| fs, 100 C | 5.35 | 7.89 | 864 | 26.8 | 0.180 |
| limit | at least 1 | at most 20 | at least 100 | at most 50 | at most 0.3 |

No order was broken, no overlap was found and no event was missing at any point. The largest forward bias, 0.217 V at ss, -40 C, is GT1 under VSS at CLK's first fall. GT1 is the inner node of TIB's gate, which floats through extraction. forward_v runs from 0.174 to 0.217 V over the 15 points. The mean supply current over a period at 3.6 V is greatest at ff, 100 C (28.0 nA), against 50 nA. The chains, whose gates no longer switch, took away the charge of the stacks' gates, and the logic's gates are a quarter of their former area.

In the four settled states (CLK high and low, POL = 0 and 1), a scratch .op of the extracted cell alone at 100 C and 3.6 V gives a static current of 0.13 to 0.31 nA, greatest at sf, against 0.11 to 0.14 nA for the cell of c4ca55a. The difference is the leakage of the shorter logic and of the off switches.

The same bench on the clock of c4ca55a (its extracted netlist, with the same modes) gave forward_v from 0.77 V (100 C) to 1.04 V (-40 C), worst 1.036 V at fs, -40 C, 3.6 V, POL = 0 on DESP_2, an inner node of DE's pmos stack, 0.10 us after CLK's fall. At every point the worst was DESP_2 or DTSP_2 within 5.2 us of a CLK fall. Those runs called the bench's measure from a scratch script on that netlist, one point at a time, not through signoff.

gap_min and bbm are least at ff, -40 C, and gap_max is greatest at ss, 100 C, the same points at which the tool predicts them, and the tool's figures are short.

| figure | tool, worst point | bench, worst point | bench over tool |
|---|---|---|---|
| gap_min | 2.16 us | 2.93 us | 1.36 |
| gap_max | 6.41 us | 8.74 us | 1.36 |
| bbm | 248 ns | 516 ns | 2.08 |

On the schematics at tt, 27 C, 3.3 V (tests/test_clock_bench.py) the bench gives 1.04 to 1.07 times the tool's gaps and 1.20 to 1.23 times its breaks, and the test holds that ratio between 0.95 and 1.35. The tool leaves out the chains' own channel charge, which the chain's top node takes from the stage node when its switch closes, and every wiring capacitance, which weigh most in the small break stages. Its prediction is a lower bound rather than an estimate, and it still places every gap and break within the bounds with room to spare.

tests/test_clock_stage.py runs the stage DE alone at ss, -40 C, 3.0 V, its input driven with edges of 20 ns. The stage of c4ca55a (tests/cases/clock_stage_c4ca55a.spice) lifts DESP_2 0.53 V over VDD at the input's edge, and the stage cut from cells/clock.spice keeps its worst junction, DEUP at the top of the pmos chain, at 0.03 V.

## Timing

![clock timing diagram](figures/clock_timing.svg)

The diagram is drawn by `benches/clock_figure.py --netlist build/extracted/clock.spice --load build/extracted/modes.spice` from one run of the clock bench's deck at tt, 27 C, 3.3 V, POL = 1, on the clock and modes cells as Magic extracted them (`signoff extract signoff/vth_extractor.toml clock` and `modes`) from the layouts of the commit that last drew this figure. In that run the gaps were 5.38, 5.18, 5.16 and 5.14 us and the two breaks 843 and 1049 ns.

## Layout

layout/clock.tcl draws the cell with the layout library in 19 rows of one well kind each, about five long levels long. Each gap stage's switches sit beside its chains, and the nmos chains of the gap stages take two rows each. The buffers sit in the logic rows, and the restoring inverters wherever a row has room. The bounding box is 146.9 x 250.3 um (36,760 um2), against 138.1 x 228.7 um (31,580 um2) at c4ca55a: the 20 more devices (192 in all) add their nets to the routing channels and trunks. About half of the height is routing channel, because the library gives every net of a row a track of its own.

The library runs one m2 trunk a net at a pitch of 0.7 um, in the order in which the nets first appear, and two trunks side by side over the cell's height couple by tens of fF. In scratch runs of earlier row orders, with EN's driver placed last, the EN trunk lay beside that of BSY, the output of BS's restoring inverter, and EN's edges lifted BSY 0.73 V over VDD. Beside ENB's trunk, ENB's rise lifted EN 0.23 V over VDD at CLK's fall (34 fF between them). EN's driver now follows ENB's, so that DTIB's trunk lies between them (6.3 fF left between EN and ENB). A change of the row order can put a weak node beside a fast one again, and the clock bench is the check for it.

The cell is clean in DRC (Magic full rules and the PDK's KLayout deck) and LVS (192 devices, 12 ports) in `signoff run signoff/vth_extractor.toml --only drc,lvs` on the working tree of the commit adding this text.

## Not run

- The clock is placed in the top cell vth_extractor, where the phase bench holds CLK and POL at DC and fails unless EN, TI, SNB and NL settle at the rails of each state ("modes: mode switches, and the top cell vth_extractor", section Results), and the soa bench runs it through power-up and both phase changes and judges its junctions with every other cell's (same document, section "Clocked runs and device safety"). The clock bench's own loads are the extracted modes and 100 fF on each analog node of modes, not sbcs. The clocked vo, startup and supply benches of the top cell are still pending.
- With the schematic modes as the load (tests/test_clock_bench.py, tt, 27 C, 3.3 V, POL = 1), TI reaches 0.33 V over VDD as SN closes at CLK's rise, because the channels of the ties, whose gates are on TI, rise with NWS. With the extracted modes it stays under each point's forward_v in Results. The margin therefore rests on the speed of NWS's edges in modes.
- The bench judges CLK, EN, TI, SNB and NL for the order. ENB, TIB, T0 and T1B follow through one gate each and are judged only for their junctions.
- The power-up was run with CLK high only. CLK edges slower than 100 ns, a change of POL, and mismatch were not run.
- The stage test drives the stage from an ideal source with 20 ns edges, not from the logic.
- The overlap check does not fail a copy of the cell of c4ca55a without the stage DE, because EN still falls about 20 ns before TI rises. gap_min fails that copy instead, and the test that asks for the overlap check to fail is a listed miss.
