# CI time

Wall times of the parts that the full set of rows will repeat. The clean-clone figures come from one run of `.ci/run` on a clean clone of main (commit e521946), with an empty HOME and the job held to two cores (`taskset -c 0,1`). The single-run figures come from ngspice on decks that signoff's benches wrote in that run (build/signoff/vth_extractor/spec, tt, 27 C), each run alone on one core.

| what | wall time | run |
|---|---|---|
| one vo run: `.op` of the extracted sbcs and a 1.01 ms power-up transient, 1 us step, models loaded | 1.0 s | vo/tt_temp_27/fresh_3v3_sink and dosed_3v0_sink |
| one startup run: `.op` and a 3.01 ms power-up transient, 1 us step | 1.65 s | startup/tt_temp_27/dosed_3v0 |
| pytest, cold sweep cache | 201 s | clean clone |
| `gable-bias check`, with the 14 sweeps of M5 away from tt, 27 C not yet cached | 96 s | working tree, before the merge into e521946 |
| the signoff checks (drc 6 s, lvs 2 s, pex 2 s, spec 117 s with 15 vo points of five runs each and 15 startup points of six runs each) | 127 s | clean clone, signoff's summary |
| the whole CI job | 772 s | clean clone |

The rest of the job, about 7 minutes, is the venv, the sizing with its calibration, the predictions (30 gm/ID sweeps of M1, fresh and dosed, the start-up devices' sweeps, 30 ideal-sink crossings and 4 opened-loop headroom runs), the check and the layout. A run of `make views` on the working tree after a change of MBN's length (sizing, netlist and predictions, with the sweeps of unchanged devices cached) took 2.9 minutes.

## Estimate for the full set of rows

A clocked 6 ms run of the whole extractor was estimated at 10 to 30 s, and about 90 of them (vo clocked, supply, startup and soa over 5 corners, 3 temperatures and both POL) give 8 to 23 minutes on two cores. The static benches still to come (line, track, mob, noise, pair with 40 samples) are a few hundred runs of about 1 s, so 3 to 5 minutes. With the 13 minutes measured now the whole job should take 21 to 38 minutes, inside the 60-minute budget. Step 3 replaces this estimate with measured figures.
