# CI time

Wall times of the parts that the full set of rows will repeat. The clean-clone figures come from one run of `.ci/run` on a clean clone of main (commit 0e2f974), with an empty HOME and the job held to two cores (`taskset -c 0,1`). The single-run figures come from ngspice runs of the extracted sbcs netlist that signoff wrote in that kind of run (build/signoff/vth_extractor/spec/vo/tt_temp_27), at tt, 27 C, each run alone on one core.

| what | wall time | run |
|---|---|---|
| one static run: `.op` of the extracted sbcs, twice (VG load sunk and sourced), models loaded | 0.6 s | ngspice on the vo bench's own run.sp |
| one 6 ms transient of the extracted sbcs, 1 us step, supply pulsed 0 to 3.3 V at 500 Hz (three start-ups) | 2.7 s | ngspice on a copy of that run.sp with `tran 1u 6m` |
| pytest, cold sweep cache | 86 s | clean clone |
| sizing, calibration, netlist, predictions and check (15 gm/ID sweeps, 15 ideal-sink crossings) | about 3.5 min | clean clone: the job less the other rows |
| the signoff checks (drc 6.3 s, lvs 1.8 s, pex 1.6 s, spec with 15 vo runs 13.0 s) | 23 s | clean clone, report.json |
| the whole CI job | 320 s | clean clone |

The transient was run on sbcs alone, which has no switches, clock or clock logic. The plan's estimate for a clocked 6 ms run of the whole extractor was 25 to 50 s. With sbcs at 2.7 s, a whole extractor several times larger is taken at 10 to 30 s a run until step 3 measures it.

## Estimate for the full set of rows

About 90 clocked 6 ms runs (vo clocked, supply, startup and soa over 5 corners, 3 temperatures and both POL) at 10 to 30 s each on two cores give 8 to 23 minutes. The static benches (line, track, mob, noise, pair with 40 samples) are a few hundred runs of about 1 s, so 3 to 5 minutes. With the 5.5 minutes measured now the whole job should take 17 to 34 minutes, inside the 60-minute budget. Step 3 replaces this estimate with measured figures.
