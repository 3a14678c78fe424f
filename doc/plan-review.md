# Second plan review

Cases found by a second reading of the plan and the specification. Each was run as the shortest simulation that could show it, where the part exists. The table gives the result and what covers it.

| # | failing case | severity | fix, or reason for none | test or run |
|---|---|---|---|---|
| 1 | An inverted or ignored POL decode passes every row, because no bench judges the irradiation bias, and the sensors are then irradiated with the wrong gate field. | high | Not built yet, because the mode switches and the clocked vo bench do not exist. The clocked vo bench must measure G12, G34, VX, VR, D2 and D4 against NWS in each irradiation phase and fail unless gate minus NWS is -VDD for POL = 0 and +VDD for POL = 1, with the ties at NWS. | pending row design:bench:vo_clocked (step 3) |
| 2 | Dosed sensors (delvto -0.4 V) are never started, clocked or run at 3.0 V. A sink that needs more headroom at G34 passes the fresh-sensor benches. | medium | Static and power-up parts held. The vo bench runs dosed sensors (delvto -0.4 V on every sensor device, read back) at 3.0 V, at the .op and 1 ms after power-up, against the tool's dosed VTH at all 15 points (worst 18.54 mV at ss, -40 C, signoff run at commit 6b99331). It prints the least cascode and mirror headroom at 3.0 V with dosed sensors (worst 116.2 mV at ff, -40 C, same run). The startup bench starts dosed sensors from power-up at 3.0, 3.3 and 3.6 V. The clocked start from gates at VDD and the track bench at 3.0 V are not built. | vo and startup benches (benches/vo.py, benches/startup.py) in every signoff run; the clocked part is pending with design:stretch:startup and spec:vo_track |
| 3 | VG is a loop node driven by about N*I, and no load is stated, so a 10 Mohm probe or a 200 pF reader moves VO. | medium | The largest DC load at VG is set at 1 nA either way. At tt, 27 C it moves VO by 0.22 mV (5 nA would move it 1.3 mV). The vo bench loads VG with 1 nA sunk and then sourced and judges the worse. The largest capacitance at VG is stated with the clocked benches, where it sets the settling within the 1 ms phase. | vo bench (benches/vo.py) in every signoff run; the capacitance is pending with design:stretch:startup (step 3) |
