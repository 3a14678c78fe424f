# CI time

Wall times of the parts that the full set of rows will repeat. The clean-clone figures come from one run of `.ci/run` on a clean clone of main (commit 4fdf6bd), with an empty HOME and the job held to two cores (`taskset -c 0,1`). The machine's other six cores were running other jobs at the time: the mutation runs of docs/review.md and a `make all` of the working tree. The single-run figures come from ngspice on decks that signoff's benches wrote in the run of commit 55276ee (build/signoff/vth_extractor/spec, tt, 27 C), each run alone on one core.

| what | wall time | run |
|---|---|---|
| one vo run: `.op` of the extracted sbcs and a 1.01 ms power-up transient, 1 us step, models loaded | 1.0 s | vo/tt_temp_27/fresh_3v3_sink and dosed_3v0_sink, 55276ee |
| one startup run: `.op` and a 3.01 ms power-up transient, 1 us step | 1.65 s | startup/tt_temp_27/dosed_3v0, 55276ee |
| pytest, cold sweep cache | 410 s | clean clone, 4fdf6bd |
| `make check` in a fresh copy: the venv, then `gable-bias check` with every sweep of M1 and M5 at the 15 points run anew | 249 s | copy of 4fdf6bd, one core |
| the signoff checks without faults (drc 6 s, lvs 6 s, pex 6 s, spec 302 s with the vo, startup, line, track and mob benches at 15 points and noise at tt) | 320 s | clean clone, 4fdf6bd, report.json |
| signoff's fault check (three entries: the vo bench at 15 points on the redrawn fault 1, and `make check` on the clean copy and on each patched copy) | 241 s | clean clone, 4fdf6bd, report.json |
| the whole CI job | 1954 s | clean clone, 4fdf6bd |

The run of d5b7846, before `make check` stopped rebuilding the sizing and the predictions, took 3075 s in all, 1500 s of it in the fault check. There each `make check` in a fresh copy sized, calibrated and predicted the design again before it judged the committed netlist. The rest of the job, about 16 minutes in the run of 4fdf6bd, is:
- the venv;
- the sizing with its calibration;
- the predictions: 30 gm/ID sweeps of M1, fresh and dosed, the start-up devices' sweeps, 135 ideal-sink crossings, the noise model's sweeps and flicker runs, two points at a time, and 4 opened-loop headroom runs;
- the check and the layout.

A run of `make views` on the working tree after a change of MBN's length (sizing, netlist and predictions, with the sweeps of unchanged devices cached) took 2.9 minutes.

## Estimate for the full set of rows

A clocked 6 ms run of the whole extractor was estimated at 10 to 30 s. About 90 of them (vo clocked, supply, startup and soa over 5 corners, 3 temperatures and both POL) give 8 to 23 minutes on two cores. The pair bench with 40 samples adds a few minutes. With the 33 minutes measured now, the whole job would take 43 to 60 minutes. The largest parts are now the predictions and pytest's cold sweeps. Step 3 must measure the clocked runs before it adds them.
