# CI time

The specification gives CI 60 minutes on two cores, and the plan aims at 30. The clocked benches still to come need at least 90 runs of 3 ms on the extracted block, so the tool's own runs were batched first: the runs of one corner share one ngspice process, because each ngspice start spends about 4 s loading the kit's models and the analyses themselves take well under a second.

## The tool, before and after batching

Every figure in this table comes from one timing run (2026-12-24, 20:26 to 21:13), in which each command ran cold, one after another, held to two cores (`taskset -c 6,7`) with an empty HOME. "Before" is commit e9d090a and "after" is commit 0ef00c5, each in its own copy with its own venv. A cold run starts in an empty folder, so no cache under build/ exists. The ngspice processes were counted by a wrapper named ngspice, first on PATH, that logs each start and runs the real one. While the run was going, the machine's other cores held a clean-clone CI job and a pytest run.

| command | before | ngspice processes | after | ngspice processes | goal |
|---|---|---|---|---|---|
| `gable-bias predict`, cold | 1066 s | 363 | 90 s | 19 | 120 s and 30 processes, met |
| `gable-bias check`, cold | 230 s | 45 | 31 s | 10 | none |
| pytest, cold (`python -m pytest -q` in the copy, build/ removed) | 519 s, 430 tests | 97 | 501 s, 568 tests | 106 | none |

The pytest count leaves out the runs of tests that put a stub ngspice first on PATH. After batching, pytest holds 138 more tests. One of them runs `gable-bias predict` of the committed sizing in full (91 s cold on two cores) and compares its tables with the unbatched ones, and `make` then reads that command's batches from build/ instead of running them again. An earlier run of the same kind, at 19:21 on the same cores, gave 962 s and 363 processes for predict before and 218 s for check before.

`gable-bias size`, cold on two cores at 0ef00c5, took 119 s with 31 ngspice processes (cores 6 and 7, after the timing run). Its calibration is a root search whose steps depend on each other, and SN is sized in up to four rounds of one sweep batch a corner, so it gains less from batching than predict.

## The whole CI job

Both runs are `.ci/run` on a clean clone of main beside the locked specification, held to two cores (`taskset -c 2,3`) with an empty HOME, while other cores of the machine ran the timing run above.

| part | before, e9d090a | after, 0ef00c5 |
|---|---|---|
| pytest | 529 s, 430 passed, 7 listed misses | 544 s, 568 passed, 7 listed misses |
| signoff spec | 322 s | 350 s |
| signoff fault check (three entries) | 197 s | 167 s |
| signoff drc, lvs and pex | 51 s | 45 s |
| the whole job | 2330 s | 1240 s |

The rest of each job is the venv, the sizing, the predictions, `gable-bias check` and the three layouts. They were not timed one by one. The goal of 20 minutes (1200 s) for today's rows is missed by 40 s. Both runs ended SIGNOFF OPEN, with only the locked pending rows supply_current, thin_oxide_voltage and junction_forward failing in spec.

## The drawings and the clock

Three later clean-clone runs of `.ci/run`, each with an empty HOME and held to two cores (`taskset -c 2,3` for the first, `taskset -c 0,1` for the other two), show what the xschem drawings and the clock cell added.

| part | 057033c | 21b7dab, xschem drawings | 99f750c, clock cell and bench |
|---|---|---|---|
| pytest | 591 s, 568 passed | 452 s, 625 passed | 550 s, 684 passed |
| signoff drc, pex and lvs | not recorded | 46 s, 3 cells | 80 s, 4 cells |
| signoff spec | not recorded | 358 s | 607 s |
| signoff fault check | not recorded | 202 s | 175 s |
| the whole job | 1384 s | 1183 s | 1567 s |

The runs that these added are short except the clock bench:

| run | count in `make` | time |
|---|---|---|
| xschem in batch mode: the four cell netlists, the four bench decks and the four schematic figures | 12 | 3.7 s for three cell netlists and 1.7 s for three figures, on the command line at 21b7dab |
| `signoff extract` of modes, the clock bench's load | 1 | 3 s |
| the clock's stage curves, one ngspice process a corner, in `size` (one corner) and `predict` (five) | 6 | about 6 s for one corner |
| the clock bench in signoff, four transients of 4.1 ms in one process, extracted netlists | 15 | 100 s for the three temperatures of ff on one core (`signoff sim`, working tree of 99f750c); 93 s once each transient began with a power-up and printed its junctions, with the mended cell (`taskset -c 2`, working tree of the commit that added the row clock_forward) |

The clock bench took the spec check from 358 s to 607 s. At c237151, cold in a clone with no build/ folder, held to two cores (`taskset -c 4,5`) with an empty HOME while a CI job ran on two other cores, `gable-bias size` took 106 s with 32 ngspice processes, `predict` 101 s with 24 and `check` 29 s with 10. The clock added one process to size and five to predict. The pytest time moves by tens of seconds from run to run on this machine (591 s and 452 s for much the same tests), and the clock bench's tests run three transients of the schematic, about 40 s.

## Bench runs

The vo and startup figures come from ngspice on decks that signoff's benches wrote in the run of commit 55276ee (build/signoff/vth_extractor/spec, tt, 27 C), and the phase and clocked figures from runs on the extracted top cell of a signoff run of the working tree that became c08afe1, each run alone on one core.

| what | wall time | run |
|---|---|---|
| one vo run: `.op` of the extracted sbcs and a 1.01 ms power-up transient, 1 us step, models loaded | 1.0 s | vo/tt_temp_27/fresh_3v3_sink and dosed_3v0_sink, 55276ee |
| one startup run: `.op` and a 3.01 ms power-up transient, 1 us step | 1.65 s | startup/tt_temp_27/dosed_3v0, 55276ee |
| one phase bench run of the extracted top cell: six `.op` runs in one ngspice process | 6.0 s | tt, 27 C, netlist of the signoff run of c08afe1, one core |
| the same with its 1 ms power-up transient (ff, 100 C and ss, -40 C only) | 10.7 s | ff, 100 C, same netlist |
| one 3 ms clocked run of the extracted top cell, inputs from PWL sources in the clock's order (benches/clocked.py) | 5.9 to 6.9 s | tt, 27 C, 3.3 V, POL = 1 and 0; ff, 100 C, 3.6 V and ss, -40 C, 3.0 V, POL = 1; same netlist, one core |

## Estimate for the full set of rows

The clocked rows need at least 90 runs of 3 ms (vo at 3.3 V, supply and soa at 3.6 V over 15 points and both POL, and the dosed restart at 3.0 V). At 6 to 7 s a run on one core, measured above on the extracted top cell without the clock, they take about 10 minutes on one core and 5 on two. The clock cell will add its own edges and devices, so its runs will take longer. With the 26 minutes measured at 99f750c, the whole job would take about 31 minutes, a minute over the 30-minute goal and inside the 60-minute limit.
