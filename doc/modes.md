# modes: mode switches, and the top cell vth_extractor

The cell modes holds the switches that move the sensors between extraction and the two irradiation biases. Every device is a g5v0d10v5 device, because each switch swings the whole supply, which a 1.8 V oxide cannot hold. The sizes come from the design file's switch tables, and `gable-bias size` sizes SN, SG1 and SG1's gate chain. The top cell vth_extractor joins sbcs, modes and clock by net name. The clock, described in "clock: the ordered control signals of the mode switches", makes the control signals of modes and the enables of sbcs from CLK and POL, so the control signals are inner nets of the top cell.

## Switches

| switch | device | between | closed while | size (um) |
|---|---|---|---|---|
| SN | pfet | NWS and VDD | SNB low | sized by the tool, 1 x 13.58/0.5 |
| SNL | nfet | NWS and VSS | NL high | 2/1 |
| SD2, SD4 | transmission gates | D2 and VG (G12), D4 and G34 | EN high (ENB low) | 2/0.5 each half |
| STVX, STVR, STD2, STD4 | transmission gates | VX, VR, D2, D4 and NWS | TI high (TIB low) | 1/0.5 each half |
| SG0G12, SG0G34 | nfet | VG, G34 and VSS | T0 high | 1/0.5 |
| SG1G12, SG1G34 | pfet | VG, G34 and VDD | SG1G low | sized by the tool, 4 x 19.33/0.5 and 5 x 19.74/0.5 |
| SG1CN, SG1CP | nfet and pfet chains, always on | T1B and SG1G | gates on VDD and VSS | sized by the tool, 2 levels of 0.42/20 each |

Every pfet has its bulk on VDD and every nfet on VSS. Only the sensors and SN's drain touch NWS's own well.

## Top cell pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| CLK | in | 500 Hz from outside, high for extraction and low for irradiation |
| POL | in | irradiation polarity, 0 for NGI and 1 for PGI, static |
| VG | inout | the output, the sensor gate G12, whose voltage below VDD is VO in extraction, loaded by at most 1 nA DC, sunk or sourced, and 0.2 pF to VSS |

The capacitance at VG is bounded by device safety at power-up and at the restart after PGI irradiation (section "Clocked runs and device safety").

The nets VX, VR, NWS, G34, D2, D4, EN and TI are labelled in the top cell's layout as well, so the benches probe them as v(xdut.NET) on the extracted cell.

## States and control signals

| state | CLK | POL | EN | ENB | TI | TIB | T0 | T1B | SNB | NL | NWS | gates G12, G34 | VX, VR, D2, D4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| extraction | 1 | 0 or 1 | 1 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | VDD less SN's drop | loop | loop |
| NGI irradiation | 0 | 0 | 0 | 1 | 1 | 0 | 1 | 1 | 0 | 0 | VDD | VSS | NWS |
| PGI irradiation | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 0 | 1 | 1 | VSS | VDD | NWS |

The clock holds each state for as long as CLK holds its level, because none of its nodes is dynamic.

SN has its own gate input SNB, apart from SNL's NL, so the clock can open SN before NL rises and close it after NL falls. T0 is TI with POL = 0 and T1B the complement of TI with POL = 1, so the gates are held for the whole of TI, before the well moves and after it returns. In extraction, sbcs's loop drives D2 and D4, and SD2 and SD4 carry no DC current because G12 and G34 feed only sensor gates.

## Sizing

SN must drop at most 0.5 mV with the whole loop current, 11*I, at the worst corner and temperature. `gable-bias size` finds the loop current at each of the 15 points from the ideal-sink crossing at 3.0 V, the lowest supply, where SN's gate drive is least. It takes SN's conductance from the linear-region gm/ID sweep of one finger (|VDS| = phi_t/2, source on bulk) at VGS = 3.0 V, and widens SN until the worst drop meets the design file's target of 0.4 mV, which leaves room for a loop current above the ideal-sink one. The worst point is ss, 100 C, at 0.400 mV. The UICM with the gm/ID parameters was not used for SN. At sf, 100 C it gave 0.499 mV for a 6.3/0.5 um switch where an .op of the same switch gave 0.880 mV, because the kit's mobility falls and its series resistance shows at 2 V of overdrive. The sweep gave 0.869 mV there.

`gable-bias predict` writes SN's drop at every point into predictions/vth_extractor.csv: nws_drop_mv at 3.3 V with the fresh loop current and nws_drop_dosed_mv at 3.0 V with dosed sensors. tests/test_modes.py holds the tool's drop against an .op of the drawn switch at ss, 100 C, 3.0 V within 10%.

`gable-bias predict` also checks SD2 and SD4, and fails unless one half of each gate has at least 200 mV of overdrive (the design file's min_overdrive_mv) at 3.0 V, ss, -40 C with dosed sensors and at 3.6 V, ff, 100 C with fresh ones. Each half's threshold is the gm/ID-method VTH at its own source-to-bulk bias, from a sweep whose bulk is held below (nfet) or above (pfet) the source by that bias. The node voltages come from the ideal-sink crossing at that point. From predictions/vth_extractor.switches.csv:

| gate | point | node (V) | nfet overdrive (mV) | pfet overdrive (mV) |
|---|---|---|---|---|
| SD2 | ss, -40 C, 3.0 V, dosed | 1.373 | 324 | -39 |
| SD4 | ss, -40 C, 3.0 V, dosed | 1.094 | 646 | -362 |
| SD2 | ff, 100 C, 3.6 V, fresh | 2.679 | -298 | 1726 |
| SD4 | ff, 100 C, 3.6 V, fresh | 2.308 | 115 | 1290 |

Neither half alone would serve both ends. The least overdrive of a better half is 324 mV, SD2's nfet at ss, -40 C. tests/test_modes.py holds each half against vgs - vth of the kit model at an .op within 100 mV, with the same sign. At ss, -40 C the model's own threshold gives 385, -70, 708 and -395 mV for the four halves above.

### Gate holds to VDD

As NWS returns to VDD at CLK's rise with POL = 1, the sensors' oxide pushes G12 and G34 above VDD while SG1 holds them. SG1 of 1/0.5 um let SG1's drain junction reach 1.19 V of forward bias (R37 of the design review, "Review of the switched extractor in clocked operation"). `gable-bias size` therefore makes each SG1 wide enough to carry its sensors' oxide current at the fastest NWS edge that SN can make, with at most 0.3 V across it:

G_SG1 >= C_ox(sensors on the gate) x slew / 0.3 V, slew = VDD / (R_SN x C_ox(all four sensors))

with R_SN = 1 / G_SN and both conductances from the gm/ID sweep of one finger at VSG = 3.6 V, at SN's fastest corner and temperature (ff, -40 C). SN is taken as a resistor into the sensors' oxide alone, without the well's own capacitance, so the slew is an upper bound: 2.55 V/ns, where the extracted cell's edge takes about 14 ns for 3.6 V. Widths past the [hold] table's max_finger_um of 20 um become fingers.

| gate | sensors' oxide (pF) | needed (mS) | drawn | reached (mS) |
|---|---|---|---|---|
| SG1G12 | 1.727 | 14.66 | 4 x 19.33/0.5 um | 15.94 |
| SG1G34 | 2.205 | 18.71 | 5 x 19.74/0.5 um | 20.35 |

A wide SG1 driven straight from T1B would turn the sensors off within nanoseconds when TI rises with POL = 1, and dump their channel charge into VX, VR, D4 and the inner nodes faster than the ties can carry it to NWS. SG1's gates (SG1G) are therefore driven from T1B through an always-on chain: an nfet chain with its gates on VDD beside a pfet chain with its gates on VSS, each of levels of 0.42/20 um, which never turns off and traps no charge. The tool gives the chain the fewest levels for which its resistance times SG1's whole gate capacitance is at least the [hold] table's chain_margin (10) times the ties' own time constant:

R_chain x C_SG1 >= 10 x Q_ch / (G_ties x 0.3 V)

Q_ch is the inversion charge of the sensors on one gate, by the UICM at their levels at the design loop current, and G_ties is the least on-conductance, over every corner and temperature at 3.0 V, of the pfet ties on those sensors' nodes. The gate with the larger Q_ch / G_ties sets the chain: G34, with 0.428 pC into the ties of VR, D4, M3_1 and M4_1 (394.6 uS together). R_chain is taken at the chains' least resistance, both halves fully on at 3.6 V at their fastest point, 1 / (11.14 uS) a level. With C_SG1 = 258.6 fF the ties need 36.1 ns, and two levels give 46.4 ns.

The sizing file's notes give every figure of both rules (sg1_*, chain_*_sg1). tests/test_mends.py holds both against hand values, and SG1G34's conductance against an .op of its drawn fingers.

## Results

The phase bench (benches/phase.py) runs the extracted top cell in one ngspice run at each corner and temperature, with CLK and POL held at DC by the deck's own sources and 1 nA sunk at VG, so the clock sets each state as in the table above. It solves six operating points: extraction at 3.3 V with fresh sensors, NGI and PGI irradiation at 3.6 V and at 3.0 V, and extraction at 3.0 V with every sensor's delvto moved by -0.4 V and read back. After each it reads the clock's EN, TI, SNB and NL, and the run fails unless every one lies within 10 mV (RAIL_V) of the rail of the state asked for, so an operating point in which the clock did not settle as a real clock would cannot pass. The device safety figures cover every device of the top cell, the clock's included. The figures below come from the signoff run of `make` on commit 352942c, with the clocked-hazard mends.

| figure | row, limit | worst | where |
|---|---|---|---|
| vo_error_mv, abs(VO - VTH) of the two extraction runs, SN's drop included | phase_vo_error, 25 mV | 18.81 mV | ss, -40 C (dosed) |
| loop_current_ratio, the sensors' current into NWS less the load, over 11, against i_cal_na | phase_loop, at least 0.5 | 0.917 | ff, 100 C |
| idd_ua, the greatest supply current of the six runs | phase_supply, 2 uA | 0.625 uA | fs, 100 C (extraction) |
| thin_oxide_v, over every 1.8 V device of the six runs | phase_thin_oxide, 1.95 V | 1.030 V | sf, -40 C (MPB, extraction) |
| forward_v, over every junction of the six runs | phase_forward, 0.3 V | 2.9 uV | sf, 100 C |
| bias_error_mv, worst departure of G12 - NWS and G34 - NWS from -VDD (NGI) or +VDD (PGI), and of VX, VR, D2, D4 from NWS | phase_bias, 10 mV | 0.0088 mV | sf, 100 C |
| clock_rail_mv, the clock's EN, TI, SNB and NL from their rails | none (the run fails past 10 mV) | 1.5 uV | fs, 100 C |

vo_error_mv at each point, in mV:

| corner | -40 C | 27 C | 100 C |
|---|---|---|---|
| tt | 18.69 | 2.91 | 13.36 |
| ss | 18.81 | 3.06 | 13.14 |
| ff | 18.56 | 2.77 | 13.59 |
| sf | 18.80 | 3.04 | 13.07 |
| fs | 18.56 | 2.78 | 13.72 |

These lie within 0.21 mV of the figures before the clocked-hazard mends (signoff run of a863b50).

SN's drop adds 0.21 to 0.36 mV to VO. At -40 C and 27 C, where VO lies above VTH, these figures lie 0.2 to 0.3 mV above the vo bench's figures for sbcs alone in the same run, whose NWS is wired to VDD. At 100 C, where VO lies below VTH, they lie 0.8 to 0.9 mV below them, because the drop moves VO toward VTH there and the vo bench also judges a sourced load, which the phase bench does not. In the signoff run of a863b50 the measured drop lay 1.1 to 2.7% below the tool's nws_drop_mv at every point (0.359 against 0.367 mV at its largest, ss, 100 C), the supply current in irradiation was at most 5.7 nA (PGI at 3.6 V, sf, 100 C), and the largest voltage across a 1.8 V device there was 54 mV, so every parked node sat at its rail, and VX - VR in extraction stayed within 20 uV, so the equal cut switches cancel.

### Power-up

At ff, 100 C the phase bench also ramps VDD and CLK together from 0 to 3.6 V in 10 us with POL at 0, and at ss, -40 C to 3.0 V, starting from a discharged cell (`uic`, every node at 0 V), so the clock comes up into extraction. The DC solution with every source at 0 leaves the isolated sensor nodes a few hundred mV below VSS, which a discharged cell never shows, so the run does not start from it. Over the 1 ms run it prints the worst of each 1.8 V device pair and each junction of every cell.

| point | powerup_thin_oxide_v | powerup_forward_v |
|---|---|---|
| ff, 100 C, 3.6 V | 1.58 V | 0.10 V |
| ss, -40 C, 3.0 V | 1.14 V | 0.20 V |

The figures come from the signoff run of `make` at commit b0ac993. The bench's log gives the two figures and not the device of each. Before the clocked-hazard mends (signoff run of a863b50) the same run gave 3.11 V and 2.08 V across MN4, because the start-up lifted VBN to about 2.3 V before Y6 had turned the sinks on, and N4 rose far past VBN less a threshold, and the inner nodes of the clock's DE stage fell up to 0.75 V below VSS during the ramp. No row holds the phase bench's power-up figures. The specification's thin_oxide_voltage and junction_forward rows, which cover power-up, are judged by the soa bench below.

### Clocked runs and device safety

The soa bench (benches/soa.py, on the deck that benches/clocked.py writes) drives the extracted top cell from CLK and POL alone, so the clock inside it orders every switch. At each corner and temperature one ngspice process runs four transients, at VDD = 3.6 and 3.0 V with POL = 0 and 1. Each starts from the deck's zero state and lasts 3 ms. VDD ramps from 0 in 10 us with CLK high, CLK falls at 1 ms and rises at 2 ms with 100 ns edges, POL is static and 1 nA is sunk at VG. The runs use gear integration, reltol 3e-4 and a 5 us step ceiling, chosen by the run in "CI time" (section "The clocked run of the top cell"). The bench saves every net of the extracted cell and judges each time point that the solver took, with no window or filter:

| figure | what is judged |
|---|---|
| thin_oxide_v | largest voltage between any two terminals, bulk included, of any 1.8 V device over both 3.6 V runs |
| forward_v | largest forward bias, clamped at 0, of any drain or source against its own bulk or well, and of each n-well against the substrate, over both 3.6 V runs |
| thin_oxide_v_3v0, forward_v_3v0 | the same over both 3.0 V runs |
| sg1_drain_v | the larger of V(VG) - V(VDD) and V(G34) - V(VDD), the forward bias of SG1's drains, from CLK's rise to the end of the POL = 1 run at 3.6 V (sg1_drain_v_3v0 at 3.0 V) |
| d2_nws_v | V(D2) - V(NWS) from EN's rise after CLK's rise to the end of the run, both POL, at 3.6 V (d2_nws_v_3v0 at 3.0 V) |
| FIGURE_3v6_pol0 and so on | each figure of one run |
| loop_current_ratio | least loop current at the end of each extraction phase (CLK's fall at 1 ms and the end at 3 ms) of the four runs, from the sensors' currents into NWS less the 1 nA load over N + 1 + J + K, as a share of the tool's prediction i_cal_na |

The bench's log names the device, the two nets and the time of every worst. The rows thin_oxide_voltage (at most 1.95 V) and junction_forward (at most 0.3 V) read thin_oxide_v and forward_v, and the project's row soa_loop holds loop_current_ratio at 0.5 or more, so that a dead loop cannot pass the clocked runs. The figures below, in V, come from the signoff run of `make` at commit b0ac993, with no capacitance at VG besides the cell's own and with every mend of the clocked hazards (R36 to R40 of the design review, "Review of the switched extractor in clocked operation") and of the power-up faults found while mending them.

| point | thin_oxide_v | forward_v | thin_oxide_v_3v0 | forward_v_3v0 | sg1_drain_v | d2_nws_v | loop_current_ratio |
|---|---|---|---|---|---|---|---|
| ff, -40 C | 1.507 | 0.210 | 1.152 | 0.186 | 0.053 | 0.015 | 0.991 |
| ff, 27 C | 1.481 | 0.213 | 1.259 | 0.179 | 0.055 | 0.011 | 0.991 |
| ff, 100 C | 1.591 | 0.218 | 1.357 | 0.172 | 0.054 | 0.002 | 0.982 |
| fs, -40 C | 1.546 | 0.216 | 1.161 | 0.214 | 0.052 | 0.014 | 0.991 |
| fs, 27 C | 1.493 | 0.208 | 1.267 | 0.178 | 0.053 | 0.009 | 0.991 |
| fs, 100 C | 1.608 | 0.225 | 1.371 | 0.178 | 0.053 | 0.001 | 0.985 |
| sf, -40 C | 1.357 | 0.209 | 1.167 | 0.187 | 0.053 | 0.015 | 0.990 |
| sf, 27 C | 1.455 | 0.213 | 1.232 | 0.182 | 0.054 | 0.013 | 0.990 |
| sf, 100 C | 1.562 | 0.206 | 1.326 | 0.173 | 0.054 | 0.002 | 0.978 |
| ss, -40 C | 1.386 | 0.200 | 1.138 | 0.212 | 0.051 | 0.014 | 0.990 |
| ss, 27 C | 1.472 | 0.198 | 1.247 | 0.169 | 0.053 | 0.010 | 0.991 |
| ss, 100 C | 1.586 | 0.209 | 1.347 | 0.172 | 0.053 | 0.004 | 0.984 |
| tt, -40 C | 1.445 | 0.201 | 1.145 | 0.198 | 0.052 | 0.014 | 0.990 |
| tt, 27 C | 1.477 | 0.206 | 1.254 | 0.175 | 0.054 | 0.011 | 0.991 |
| tt, 100 C | 1.589 | 0.214 | 1.350 | 0.172 | 0.053 | 0.004 | 0.984 |
| limit | at most 1.95 | at most 0.3 | at most 1.95 | at most 0.3 | | | at least 0.5 |

With no capacitance at VG besides the cell's own, every row is met at every point: the greatest voltage across a 1.8 V device is 1.608 V and the greatest forward bias 0.225 V, both at fs, 100 C. The thin-oxide worst is N4 or N2 against VSS (the drain of MN4 or of MN2's top level) 14 to 29 us into the power-up, as the start-up brings the loop up. The forward worst lies at EN's rise after CLK's rise: N2 under VSS at -40 and 27 C, as D2 is joined to VG, and SG1G, the gate net of SG1's holds, over VDD at 100 C, as T1B rises through its chain. At fs, -40 C it is N8 under VSS 6 us into the power-up, and at ss, -40 C M4_1 over NWS at EN's rise with POL = 1. Both cases named in R31 hold: SG1's drains stay within 55 mV of VDD as NWS returns, and D2 stays within 15 mV of NWS from EN's rise on.

One run of the soa bench outside CI held 0.2 pF, the bound in the pin table, from VG to VSS at the 15 points: `signoff sim signoff/vth_extractor.toml soa` on a copy of commit d56ebce whose benches/clocked.py adds `cvg VG VSS 200f` to the deck. Every row is met at every point in that run, in V:

| point | thin_oxide_v | forward_v | thin_oxide_v_3v0 | forward_v_3v0 | loop_current_ratio |
|---|---|---|---|---|---|
| ff, -40 C | 1.510 | 0.248 | 1.151 | 0.246 | 0.991 |
| ff, 27 C | 1.481 | 0.221 | 1.259 | 0.197 | 0.991 |
| ff, 100 C | 1.590 | 0.213 | 1.360 | 0.175 | 0.982 |
| fs, -40 C | 1.547 | 0.257 | 1.162 | 0.255 | 0.991 |
| fs, 27 C | 1.493 | 0.207 | 1.269 | 0.198 | 0.991 |
| fs, 100 C | 1.610 | 0.220 | 1.371 | 0.174 | 0.985 |
| sf, -40 C | 1.357 | 0.254 | 1.167 | 0.252 | 0.990 |
| sf, 27 C | 1.455 | 0.221 | 1.231 | 0.214 | 0.990 |
| sf, 100 C | 1.562 | 0.216 | 1.326 | 0.181 | 0.978 |
| ss, -40 C | 1.388 | 0.263 | 1.138 | 0.261 | 0.990 |
| ss, 27 C | 1.473 | 0.222 | 1.247 | 0.220 | 0.991 |
| ss, 100 C | 1.582 | 0.205 | 1.347 | 0.172 | 0.984 |
| tt, -40 C | 1.447 | 0.255 | 1.145 | 0.253 | 0.990 |
| tt, 27 C | 1.477 | 0.214 | 1.253 | 0.209 | 0.991 |
| tt, 100 C | 1.590 | 0.209 | 1.353 | 0.173 | 0.984 |
| limit | at most 1.95 | at most 0.3 | at most 1.95 | at most 0.3 | at least 0.5 |

Against the table above, the thin-oxide figures move by 4 mV at most, and the forward bias rises most at -40 C, by 38 to 63 mV, where the worst junction at every corner becomes M4_1 over NWS 4.3 to 5.6 us into the power-up with POL = 1 (0.263 V at ss, -40 C, 3.6 V). Runs of the same bench with more capacitance at VG failed. With 0.5 pF, M4_1 rose 0.310 V over NWS at ss, -40 C, 3.6 V, POL = 1, 4.7 us into the power-up, which fails junction_forward. With 3 pF, thin_oxide_voltage failed across MN2 at the restart after PGI irradiation at 3.6 V: 2.04 V from N2 to VSS 24 us after CLK's rise at ss, -40 C and 2.20 V 29 us after it at ff, 100 C. Through PGI irradiation SG1 holds VG at VDD, and at the restart the loop pulls VG down through SD2 and MN2. With 3 pF that took tens of microseconds, VBN reached 3.59 V while VG was still falling, and MCN2 let N2 follow VBN.

Before the mends, `signoff sim signoff/vth_extractor.toml soa` on the extracted netlists of commit 1aaebac gave thin_oxide_v 3.07 to 4.29 V and forward_v 0.97 to 1.19 V at the 15 points. The worst voltage across a 1.8 V device was MN2's inner node against N2 at sf, -40 C, POL = 0, 4.8 us after CLK's rise (R36), and the worst junction G34 over VDD at SG1's drain at ff, -40 C, POL = 1, 0.7 us after CLK's rise (R37). With POL = 0 the inner node of the clock's DT pmos stack rose 0.76 to 1.03 V over VDD (R40).

### Clocked runs after the clocked-hazard mends

The runs of this section were made on the first form of the mends, before the power-up faults below were found and mended, and they left the clock's nodes out. The table of the previous section, from the signoff run, supersedes them for every figure it holds.

Twenty 3 ms clocked runs of the extracted top cell were made outside the signoff run, on the netlists that `signoff extract signoff/vth_extractor.toml vth_extractor` wrote at commits 352942c (the first ten rows) and a6837e0 (the other ten), whose layouts are the same: a 10 us power-up ramp with CLK high, CLK falling at 1 ms and rising at 2 ms with 100 ns edges, POL held at 0 or 1, 1 nA sunk at VG, gear integration, a 1 us step ceiling and a discharged start (`uic`), with the PDK's model library. Every device of sbcs and modes was judged at every time step after the first microsecond: no two terminals of a 1.8 V device may lie more than 1.95 V apart, and no drain or source may lie more than 0.3 V forward of its own bulk or well. The clock's own devices (those with a terminal on an inner net of the clock, and its 4 um logic) were left out, because their stacks are mended apart. settle is the time from CLK's rise at 2 ms until VO stays within 1 mV of its value at 2.99 ms.

| point | POL | 1.8 V device, worst | junction, worst | VO at 0.99 ms (V) | VO at 2.99 ms (V) | settle (us) |
|---|---|---|---|---|---|---|
| tt, 27 C, 3.6 V | 0 | 1.317 V, N7 to VSS at 16.8 us | 0.195 V, SG1G over VDD at 2.0060 ms | 1.075933 | 1.075933 | 210 |
| tt, 27 C, 3.6 V | 1 | 1.338 V, N7 to VSS at 17.1 us | 0.181 V, PB over VDD at 2.0140 ms | 1.075933 | 1.075933 | 216 |
| ff, 100 C, 3.6 V | 0 | 1.330 V, N4 to VSS at 15.3 us | 0.219 V, SG1G over VDD at 2.0064 ms | 0.920858 | 0.920858 | 211 |
| ff, 100 C, 3.6 V | 1 | 1.340 V, N4 to VSS at 15.6 us | 0.143 V, PS over VDD at 2.0144 ms | 0.920858 | 0.920858 | 217 |
| sf, -40 C, 3.6 V | 0 | 1.290 V, N7 to VSS at 13.6 us | 0.197 V, N2 under VSS at 2.0048 ms | 1.265060 | 1.265060 | 217 |
| sf, -40 C, 3.6 V | 1 | 1.291 V, N7 to VSS at 13.6 us | 0.221 V, M4_1 over NWS at 2.0123 ms | 1.265060 | 1.265060 | 221 |
| ss, -40 C, 3.0 V | 0 | 1.197 V, VDD to PB at 6.7 us | 0.174 V, M4_1 over NWS at 9.4 us | 1.225050 | 1.225050 | 210 |
| ss, -40 C, 3.0 V | 1 | 1.198 V, N7 to VSS at 19.6 us | 0.204 V, M4_1 over NWS at 10.6 us | 1.225050 | 1.225050 | 220 |
| fs, 100 C, 3.0 V | 0 | 1.163 V, N7 to VSS at 23.6 us | 0.180 V, SG1G over VDD at 2.0090 ms | 0.880740 | 0.880740 | 216 |
| fs, 100 C, 3.0 V | 1 | 1.170 V, N7 to VSS at 23.8 us | 0.125 V, PB over VDD at 2.0206 ms | 0.880740 | 0.880740 | 225 |
| tt, 27 C, 3.0 V | 0 | 1.146 V, N7 to VSS at 21.8 us | 0.157 V, N2 under VSS at 2.0078 ms | 1.075941 | 1.075941 | 216 |
| tt, 27 C, 3.0 V | 1 | 1.177 V, N7 to VSS at 21.9 us | 0.161 V, M4_1 over NWS at 2.0166 ms | 1.075941 | 1.075941 | 224 |
| ff, 100 C, 3.0 V | 0 | 1.109 V, N7 to VSS at 20.2 us | 0.174 V, SG1G over VDD at 2.0082 ms | 0.920865 | 0.920865 | 219 |
| ff, 100 C, 3.0 V | 1 | 1.118 V, N7 to VSS at 20.2 us | 0.128 V, PS over VDD at 2.0192 ms | 0.920865 | 0.920865 | 226 |
| sf, -40 C, 3.0 V | 0 | 1.222 V, VDD to PB at 6.5 us | 0.172 V, M4_1 over NWS at 8.8 us | 1.265052 | 1.265052 | 161 |
| sf, -40 C, 3.0 V | 1 | 1.159 V, P6 to VDD at 37.8 us | 0.195 V, M4_1 over NWS at 2.0174 ms | 1.265052 | 1.265052 | 179 |
| ss, -40 C, 3.6 V | 0 | 1.330 V, N7 to VSS at 14.6 us | 0.188 V, N2 under VSS at 2.0053 ms | 1.225055 | 1.225055 | 218 |
| ss, -40 C, 3.6 V | 1 | 1.363 V, N7 to VSS at 15.0 us | 0.220 V, M4_1 over NWS at 2.0138 ms | 1.225055 | 1.225055 | 223 |
| fs, 100 C, 3.6 V | 0 | 1.355 V, N7 to VSS at 18.2 us | 0.226 V, SG1G over VDD at 2.0070 ms | 0.880734 | 0.880734 | 209 |
| fs, 100 C, 3.6 V | 1 | 1.357 V, N7 to VSS at 18.7 us | 0.143 V, PB over VDD at 2.0157 ms | 0.880734 | 0.880734 | 216 |

Every point meets both limits, with 0.59 V to spare across the 1.8 V devices and 74 mV on the junctions. The two VO figures of each run agree within 10 nV. Before the mends, runs of the same kind put up to 3.16 V across MN4 and forward-biased SG1's drain by 1.19 V ("Review of the switched extractor in clocked operation", R36 to R39).

The same runs started from the DC solution with every source at 0, in place of the discharged start, put at most 0.06 V more across the 1.8 V devices. Their worst junction at tt, sf and ss was MN2_1 under VSS at 1.2 to 1.3 us, 0.223 to 0.339 V (ss, -40 C, 3.0 V), and at ff and fs the one of the table. That solution holds VG at -0.435 V with the 1 nA sunk there, and the sinks' capacitors keep MN2_1 near its starting voltage while the supply is still below 0.4 V. A discharged cell never starts there, and the phase bench's power-up starts discharged for the same reason.

In the first layout of the mended modes cell, VR's track lay between those of TIB and SG1G along the whole 175 um row, coupled to them by 18.6 and 9.6 fF, and VR rose 0.357 V over NWS at TI's fall (sf, -40 C, 3.6 V, POL = 1). layout/modes.tcl now orders the row so that VX, VR, D4 and D2 take tracks between quiet nets (VSS, NWS, VG and one another), and no junction passed 0.226 V in the twenty runs of the table, VR's included.

### Power-up faults found while mending

The first signoff run of the merged mends (the clocked soa bench on the top cell with the mended clock) failed junction_forward at 10 of the 15 points, and the clock bench failed at ss, -40 C. Each fault below was found in that run and tried in scratch runs of the soa bench's own decks on copies of its extracted netlist, with devices edited in, before it was built into the cells. The scratch figures come from those runs, not from signoff.

| fault | figure before | mend | figure in the scratch runs |
|---|---|---|---|
| With every source at 0 V the deck's DC solution let the 1 nA load pull VG 0.32 to 0.47 V under VSS before the ramp began | 0.47 V at t = 0 (fs, -40 C) | the load's current ramps up with VDD (benches/clocked.py) | VG at 0 V at t = 0 |
| While VDD ramps, EN and ENB both sit near half of it, so the parks pull S5 and S6 up and the cut switches pass that into VR and VX, while NWS, held by a half-on SN, lags | VR 0.45 to 0.50 V over NWS at 4 to 5 us, POL = 1, -40 C | MK5 and MK6 0.42/2 um in place of 4/0.5 um | VR within 0.3 V of NWS |
| The diode MSD from MS2 to VBN turned off as SG rose and lifted the node between them over VDD | 0.29 V | MS2 feeds VBN through a chain of the same four always-on levels as MS | not among the worst |
| With their capacitors on VSS, PB and PS stayed near 1.5 V while VDD ramped on from about 1.8 V, whenever EN rose early in the ramp | 2.12 V across MPS (VDD to PS), in a run with an earlier EN | PB's and PS's capacitors in VDD's well, eight cascode gates each | at most 1.61 V across any 1.8 V device |
| While VDD ramps through the span where no gate switches, every node of the clock sits near a fixed share of VDD, and NL sat near half of it beside a half-on SN | NL 0.53 V with VDD - V(SNB) 0.51 V at 3.9 us, ss, -40 C, 3.0 V | one capacitor unit (5/5 um) from NL to VSS | NL 0.39 V at most |
| In modes TI's track lies beside NWS's (18 fF), and NWS's return at CLK's rise lifted TI over VDD through its logic-size driver, in the clock bench, whose load has only 100 fF on each analog node | 0.39 V | TI's driver IT four times as strong | 0.19 V |

Three tries that did not serve are left out of the cells. Pfet capacitors on the outputs of the clock's restoring inverters, to start the stage outputs low, and capacitors of the stages' nodes to VSS only, each left VR 0.31 to 0.38 V over NWS and the second put 2.2 V across MPS. An nfet from VDD to NWS with its gate on T1B left 0.32 V. Skewed drivers of SNB and of DTI's gate made VR worse (0.67 V), because EN then rose before SN had closed. Putting TI's track between VX's and VR's in modes in place of beside NWS's lifted TI 0.55 V in the clock bench.

## Schematics

modes and vth_extractor are drawn in xschem as sbcs is (xschem/modes.sch and xschem/vth_extractor.sch, each with its symbol). Each switch is one instance named GROUP_1_1 from the kit's symbols, with W and L written by `gable-bias netlist`. The top cell holds the symbols of sbcs, modes and clock, joined by net labels, and its pins are VDD, VSS, CLK, POL and VG in that order. xschem netlists the top cell with the three subcells below it, and the LVS of the top cell compares the layout with that netlist.

![modes schematic](figures/modes.svg)

![vth_extractor schematic](figures/vth_extractor.svg)

The figures are written by `gable-bias schematic xschem/modes.sch xschem/vth_extractor.sch --svg --into doc/figures`.

## Layout

The cells are drawn by layout/lib.tcl, a small library of Magic Tcl procedures that places the kit's device generators in rows, interleaves unit fingers in a given order, routes each row to its own metal-3 tracks, joins the tracks by metal-2 trunks and labels ports and probes. Each cell has one short script (layout/sbcs.tcl, layout/modes.tcl, layout/clock.tcl, layout/vth_extractor.tcl). In sbcs the nine units of M5 and the nine of M6 are interleaved about MPB in the order ABBAABBAA MPB BBABAABBA, whose two centroids coincide. A row's tracks follow the order in which its devices first name each net, and modes.tcl orders its row so that the tracks of VX, VR, D4 and D2 lie between quiet nets, away from TIB, T1B and SG1G, which rise at TI's fall.

The top cell places sbcs over modes and joins their pins through one channel of metal-3 tracks between them. The clock stands right of sbcs with its pins on its bottom edge, over a channel of its own along the foot of the cell. The ten nets that it shares with modes and sbcs (VDD, VSS and the eight control signals) rise on metal 2 between modes and the pins of sbcs into the first channel, and CLK and POL end on tracks of their own, where their pins are labelled. modes and the first channel fit under sbcs within the height by which the clock is taller, so the cell is only as tall as the clock and its channel.

| cell | devices | bounding box (um) | area (um2) | before the clocked-hazard mends (um2) |
|---|---|---|---|---|
| sbcs | 117 | 175.47 x 244.74 | 42,942 | 30,337 |
| modes | 29 | 175.07 x 36.63 | 6,412 | 2,203 |
| clock | 172 | 138.08 x 228.72 | 31,580 | 31,580 |
| vth_extractor | 318 | 350.54 x 294.11 | 103,097 | 73,826 |

All four are clean in DRC (Magic full rules and the kit's KLayout deck) and LVS in the signoff run of `make` on commit 352942c. The LVS extracts the top cell flat and compares every device of the three subcells, so no cell is a black box. The top cell's area is more than three times the 30,000 um2 stretch row. The capacitors, chains and ties added 12,605 um2 to sbcs, and SG1's nine fingers made modes as wide as sbcs. sbcs is now taller than the clock, so modes and its channel no longer fit under sbcs within the clock's height, and the top cell grew by 56 um in height.

## Not run

The clocked vo, startup and supply benches of the top cell are not built, so VO at the end of each phase and the supply current over a period are not judged by signoff, and supply_current stays pending. The soa bench runs at 3.6 and 3.0 V only, with the nominal 10 us ramp and 100 ns CLK edges, and without mismatch. In CI it has no capacitance at VG besides the cell's own. The 0.2 pF at VG was run once outside CI, without mismatch, and capacitances between 0.2 and 0.5 pF were not run. The clocked runs after the mends that were made outside signoff cover five corners and temperatures at 3.0 and 3.6 V, both POL, and left the clock's own nodes out. The phase bench's power-up is run at two points only, and no row holds its figures.
