# CI time

Wall times of the parts that the full set of rows will repeat. The clean-clone figures come from one run of `.ci/run` on a clean clone of main (commit 55276ee), with an empty HOME and the job held to two cores (`taskset -c 0,1`). The single-run figures come from ngspice on decks that signoff's benches wrote in that run (build/signoff/vth_extractor/spec, tt, 27 C), each run alone on one core.

| what | wall time | run |
|---|---|---|
| one vo run: `.op` of the extracted sbcs and a 1.01 ms power-up transient, 1 us step, models loaded | 1.0 s | vo/tt_temp_27/fresh_3v3_sink and dosed_3v0_sink |
| one startup run: `.op` and a 3.01 ms power-up transient, 1 us step | 1.65 s | startup/tt_temp_27/dosed_3v0 |
| pytest, cold sweep cache | 299 s | clean clone |
| `gable-bias check`, with the 14 sweeps of M5 away from tt, 27 C not yet cached | 96 s | working tree, before the merge into e521946 |
| the signoff checks without faults (drc 6 s, lvs 2 s, pex 2 s, spec 224 s with the vo, startup, line, track and mob benches at 15 points and noise at tt) | 234 s | clean clone, signoff's summary |
| signoff's fault check (three entries, the vo bench at 15 points on the redrawn fault 1 and `make check` twice) | 1121 s | clean clone, report.json |
| the whole CI job | 2343 s | clean clone |

The rest of the job, about 11 minutes, is the venv, the sizing with its calibration, the predictions (30 gm/ID sweeps of M1, fresh and dosed, the start-up devices' sweeps, 135 ideal-sink crossings, the noise model's sweeps and flicker runs, two points at a time, and 4 opened-loop headroom runs), the check and the layout. A run of `make views` on the working tree after a change of MBN's length (sizing, netlist and predictions, with the sweeps of unchanged devices cached) took 2.9 minutes.

## Estimate for the full set of rows

A clocked 6 ms run of the whole extractor was estimated at 10 to 30 s, and about 90 of them (vo clocked, supply, startup and soa over 5 corners, 3 temperatures and both POL) give 8 to 23 minutes on two cores. The pair bench with 40 samples adds a few minutes. With the 39 minutes measured now, the whole job would take 50 to 65 minutes, which can pass the 60-minute budget. The fault check is the largest part (19 minutes), because fault 1 reruns the vo bench at all 15 points and `make check` sweeps M1 anew at its doubled width in a copy whose sweep cache is not kept. Step 3 must measure the clocked runs and bring the fault check down before it adds them.
