# CI time

Wall times of the parts that the full set of rows will repeat. The clean-clone figures come from one run of `.ci/run` on a clean clone of main (commit c08afe1), with an empty HOME and the job held to two cores (`taskset -c 0,1`). The vo and startup figures come from ngspice on decks that signoff's benches wrote in the run of commit 55276ee (build/signoff/vth_extractor/spec, tt, 27 C), and the phase and clocked figures from runs on the extracted top cell of a signoff run of the working tree that became c08afe1, each run alone on one core.

| what | wall time | run |
|---|---|---|
| one vo run: `.op` of the extracted sbcs and a 1.01 ms power-up transient, 1 us step, models loaded | 1.0 s | vo/tt_temp_27/fresh_3v3_sink and dosed_3v0_sink, 55276ee |
| one startup run: `.op` and a 3.01 ms power-up transient, 1 us step | 1.65 s | startup/tt_temp_27/dosed_3v0, 55276ee |
| one phase bench run of the extracted top cell: six `.op` runs in one ngspice process | 6.0 s | tt, 27 C, netlist of the signoff run of c08afe1, one core |
| the same with its 1 ms power-up transient (ff, 100 C and ss, -40 C only) | 10.7 s | ff, 100 C, same netlist |
| one 3 ms clocked run of the extracted top cell, inputs from PWL sources in the clock's order (benches/clocked.py) | 5.9 to 6.9 s | tt, 27 C, 3.3 V, POL = 1 and 0; ff, 100 C, 3.6 V and ss, -40 C, 3.0 V, POL = 1; same netlist, one core |
| pytest, cold sweep cache | 461 s | clean clone, c08afe1 |
| the signoff checks without faults (drc 14 s, lvs 18 s, pex 17 s, spec 347 s with the vo, startup, line, track, mob and phase benches at 15 points and noise at tt) | 396 s | clean clone, c08afe1, report.json |
| signoff's fault check (three entries) | 219 s | clean clone, c08afe1, report.json |
| the whole CI job | 2240 s | clean clone, c08afe1 |

The clean-clone run of c08afe1 was held to two cores (`taskset -c 0,1`) with an empty HOME, while the machine's other cores ran single-core bench runs. Its clone did not sit beside the locked specification, so signoff's lock check had nothing to compare (N/A in that run). The rest of the job, about 19 minutes, is the venv, the sizing (now with the ideal-sink crossings at 3.0 V at all 15 points that size SN), the predictions (with the switch overdrive sweeps), the check and the three layouts. The parts were not timed one by one.

The run of 4fdf6bd, before the mode switches, took 1954 s with the machine's other cores busy, and 1583 s at 315efe7 with two free cores.

## Estimate for the full set of rows

The clocked rows need at least 90 runs of 3 ms (vo at 3.3 V, supply and soa at 3.6 V over 15 points and both POL, and the dosed restart at 3.0 V). At 6 to 7 s a run on one core, measured above on the extracted top cell without the clock, they take about 10 minutes on one core and 5 on two. The clock cell will add its own edges and devices, so its runs will take longer. With the 37 minutes measured now, the whole job would stay under the 60-minute limit with some 15 minutes to spare, and the batched tool runs of step 3b are what brings it toward the 30-minute goal.
