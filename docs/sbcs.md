# sbcs: self-biased current source, extraction mode

The cell holds the two sensor self-cascodes, the Wilson follower, the current sinks and a start-up. It runs only in the static extraction mode. The sensors' well NWS is tied to VDD inside the cell, and the mode switches and the clock are not built yet.

## Circuit

SCM12 (M1, M2) and SCM34 (M3, M4) are sky130_fd_pr__pfet_g5v0d10v5 sensors with source and bulk at VDD. M2 and M4 are diode-connected to VG and G34. The Wilson follower is M5 and M6 (pfet_01v8, weak inversion), with M5 diode-connected on the VX side and M6 following on the VR side. M7 and M8 (nfet_01v8) form the mirror, with M8 diode-connected on the VR side. Both branches are cascoded alike with MC5 to MC8 (g5v0d10v5 devices), each branch with its own diode stack, so the drains of M5 and M6 sit at one voltage, and so do those of M7 and M8. The sinks MN2 (N = 1 unit) and MN4 (J = 8 units) copy the M8 reference through cascodes MCN2 and MCN4 biased from the same diode stack. Every 1.8 V device lies between a rail and a g5v0d10v5 cascode.

Wilson orientation matters. With the diode on the VR side of the PMOS pair, the total slope of VR against I (steeper than that of VX, since SCM34 sits at higher inversion) makes the loop gain above 1, and the .op of a first draft settled in a latched state at 17 uA. With the diode on the VX side, the design point is the stable one.

The start-up MS (pfet_g5v0d10v5, two levels of 0.5/20 um) has its source at G34, its gate at Y6 and its drain at GN. With the loop dead, G34 sits near VDD and Y6 near VSS, so MS pulls current through SCM34 into the mirror. Once the loop runs, its source-gate voltage is about VSG6 + VSG(MC6) - VSG3 + 40 mV, well below the threshold at every corner, because all three terms are thick-oxide PMOS gate voltages that track each other. The drawn current in the live state was 0.26 pA at ff, 100 C, 3.3 V and 0.11 nA at 3.6 V in a run of the draft sizing.

## Pins

| pin | function |
|---|---|
| VDD, VSS | supply, 3.0 to 3.6 V |
| VG | sensor gate of SCM12 (the net the plan calls G12), the output: VO = V(VDD) - V(VG) |
| VX, VR | middle nodes of SCM12 and SCM34, for probing |
| G34 | sensor gate of SCM34, for probing |

Y5, Y6, GW and GN are labelled in the layout for probing. VG is one net with the sensor gate G12, so it has one label.

The largest DC load at VG is 1 nA, sunk or sourced. At tt, 27 C a 1 nA sink moves VO by 0.22 mV and a 5 nA sink by 1.3 mV (schematic runs). The vo bench loads VG with 1 nA each way and judges the worse. The largest capacitance at VG is set with the clocked benches, where it bounds the settling inside the 1 ms phase.

## Sizing

`gable-bias size design/vth_extractor.toml` writes design/vth_extractor.sizing.toml. The target current is 40 nA at tt, 27 C, if1 = 3, N = 1, if3 = 70, J = 8, K = 1. Gate areas follow the kit's Pelgrom coefficients, and lengths beyond 20 um become series levels. The kit calibration k = 1.276 on S3 and S4 puts VSG1 = VTH at the ideal-sink crossing at tt, 27 C. The loop then runs at 50.5 nA there. The UICM sizing alone (k = 1) leaves the crossing 24.5 mV below VTH at 34.6 nA (tests/test_calibration.py).

## Results

Static extraction, extracted layout (Magic, parasitic capacitance), VDD = 3.3 V, VG loaded by 1 nA both ways. These figures are from the signoff run of the clean-clone CI job on commit 0e2f974.

| corner | -40 C | 27 C | 100 C |
|---|---|---|---|
| tt | 16.02 | 0.28 | 13.73 |
| ss | 16.14 | 0.29 | 13.52 |
| ff | 15.89 | 0.42 | 13.95 |
| sf | 16.14 | 0.30 | 13.47 |
| fs | 15.88 | 0.43 | 14.04 |

The table gives abs(VO - VTH) in mV against the limit of 25 mV. VX - VR stays within 6.2 uV at all 15 points, and the loop current runs from 48.3 nA (sf, -40 C) to 54.7 nA (fs, 100 C). The area is 159.4 um by 119.7 um (19,078 um2).

The error is mostly a temperature slope of about -0.21 mV/K. The ideal-sink predictions give the same figures (predictions/vth_extractor.csv, vo_cal_error_mv from -13.8 to +16.0 mV). So the slope comes from the kit's sensor SCMs against the gm/ID VTH, not from the Wilson or the sinks. Changing if3 to 20, 35 or 120 left it between 14 and 17 mV at -40 C (a scratch sweep at tt). That leaves about 9 mV of the 25 mV for the NWS switch, leakage, mismatch and settling once those exist.

Not run on this cell: line, track, mobility, noise, supply, soa, start-up and mismatch benches (signoff/pending).
