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

## The top cell with its clock

With the clock placed in the top cell, the phase bench's decks and the clocked run were timed again on the extracted top cell of the signoff run of `make` on commit a863b50, each run alone on one core (`taskset -c 7`) while the machine's load average stood at 6 to 11.

| what | wall time | run |
|---|---|---|
| one phase bench run: six `.op` runs in one ngspice process, CLK and POL at DC | 3.5 s | tt, 27 C, the deck of that signoff run (3.0 s in a second run on core 6) |
| the same at ff, 100 C, and its 1 ms power-up transient | 5.1 s and 4.0 s | ff, 100 C, the decks of that signoff run |
| one 3 ms clocked run with the clock, gear integration (benches/clocked.py at a863b50, one transient a process) | 14.4 to 17.7 s | tt, 27 C, 3.3 V, POL = 1 and 0 (16.7 and 15.9 s); ff, 100 C, 3.6 V, POL = 1 (14.4 s); ss, -40 C, 3.0 V, POL = 1 (17.7 s); that netlist with the PDK's model library |

The clocked run costs two to three times as much as the run above without the clock, in which PWL sources stood for its outputs. The phase bench's run came out shorter than the 6.0 s above although it holds the clock's 172 devices more. The two were not timed side by side, so the difference may lie in the machine rather than the deck. The whole CI job was not run on a clean clone for this change.

## The clocked run of the top cell

The soa bench runs the extracted top cell, with the clock inside it, through four transients of 3 ms in one ngspice process (VDD 3.6 and 3.0 V, POL 0 and 1), so the kit's models load once a point. benches/clocked.py writes the deck. Each transient starts from the deck's zero state, ramps VDD from 0 in 10 us with CLK high, drops CLK at 1 ms and raises it at 2 ms with 100 ns edges, and sinks 1 nA at VG, with gear integration. The deck saves only the nets of the extracted cell and the supply current.

Each setting below was one run of `benches/soa.py --max-step S --reltol R` at commit cd1a7c9, on the extracted netlist and model header of the `signoff sim signoff/vth_extractor.toml soa` run described in "modes: mode switches, and the top cell vth_extractor" (section "Clocked runs and device safety"). SIGNOFF_NETLIST, SIGNOFF_HEADER and the rest were set by hand as signoff sets them, with signoff's ngspice start-up file. The cache was emptied first, and each run was held to one core (`taskset -c 4` for tt, `-c 5` for sf, the two points running side by side). The time is the wall time of the bench process (`/usr/bin/time`), so it includes the model load, the four transients and the reading of the raw files. The machine's load average was about 10 on its 8 cores from other runs, so these times are high by an unknown share. The moves are the largest change of any of the named figures against the run at 1 us and 3e-4: thin_oxide_v_3v0, forward_v, forward_v_3v0, sg1_drain_v and d2_nws_v with their 3.0 V forms ("other figures"), and each run's own thin_oxide_v and forward_v ("each run").

| step ceiling | reltol | time, tt, 27 C | time, sf, -40 C | thin_oxide_v, tt, 27 C | thin_oxide_v, sf, -40 C | other figures | each run |
|---|---|---|---|---|---|---|---|
| 1 us | 3e-4 | 40.9 s | 42.1 s | 3.6910 V | 4.2910 V | | |
| 2 us | 3e-4 | 31.7 s | 33.3 s | 3.6904 V | 4.2911 V | 0.7 mV | 8.1 mV |
| 5 us | 3e-4 | 26.7 s | 27.9 s | 3.6880 V | 4.2912 V | 0.8 mV | 8.1 mV |
| 10 us | 3e-4 | 24.0 s | 26.4 s | 3.6877 V | 4.2911 V | 0.9 mV | 8.1 mV |
| 1 us | 1e-3 | 36.2 s | 36.4 s | 3.6532 V | 4.2332 V | 53.4 mV | 57.8 mV |
| 5 us | 1e-3 | 20.7 s | 21.0 s | 3.6645 V | 4.2312 V | 53.2 mV | 59.9 mV |
| 5 us | 1e-4 | 34.0 s | 34.5 s | 3.6949 V | 4.3022 V | 9.7 mV | 12.4 mV |

The thin-oxide worst sets the choice. It is a peak of well under 1 us as EN restarts the loop, and the step ceiling hardly moves it, because the solver's own tolerance sets the steps around it. The default reltol of 1e-3 reads it 27 to 60 mV low, and 1e-4 reads it 4 to 11 mV higher than 3e-4, so the bench runs at reltol 3e-4 with a 5 us ceiling. From 1 to 10 us at that tolerance every named figure stays within 0.9 mV and every run's own figure within 8.1 mV (the POL = 1 run at 3.0 V, whose thin-oxide worst comes at power-up). A figure within about 12 mV of its limit therefore needs a run at reltol 1e-4. d2_nws_v with POL = 0 is left out of the moves: it is a reverse bias of 0.75 to 0.92 V read at the first time point after EN's rise, on D2's falling edge, and it moved by up to 21 mV with the step ceiling.

The chosen setting costs 26.7 and 27.9 s a point on one core, 6.7 to 7.0 s for each 3 ms transient with the model load shared out, inside the goal of 8 s. One transient a process with a 1 us ceiling at the default tolerance cost 14.4 to 17.7 s (section "The top cell with its clock"). In this deck the 1 us ceiling costs 10.2 to 10.5 s a transient at reltol 3e-4 and 9.1 s at 1e-3.

The choice was run again on the mended design, at commit b0ac993, with the same command on the extracted netlists and model headers of that commit's signoff run, at tt, 27 C and at fs, 100 C (the point of the worst thin-oxide and forward figures), each point on a core of its own (`taskset -c 6` and `-c 7`, side by side) with the cache moved aside. SIGNOFF_NETLIST and the rest were set as signoff sets them, without signoff's own ngspice start-up file, so these runs read thin_oxide_v 2.6 mV above the signoff run at fs, 100 C.

| step ceiling | reltol | time, tt, 27 C | time, fs, 100 C | thin_oxide_v, tt / fs | thin_oxide_v_3v0, tt / fs | forward_v, tt / fs | forward_v_3v0, tt / fs |
|---|---|---|---|---|---|---|---|
| 1 us | 3e-4 | 45.6 s | 46.1 s | 1.4751 / 1.6101 V | 1.2504 / 1.3709 V | 0.2056 / 0.2248 V | 0.1745 / 0.1779 V |
| 2 us | 3e-4 | 34.9 s | 35.9 s | 1.4751 / 1.6101 V | 1.2537 / 1.3709 V | 0.2056 / 0.2248 V | 0.1746 / 0.1779 V |
| 5 us | 3e-4 | 33.4 s | 28.6 s | 1.4751 / 1.6101 V | 1.2537 / 1.3709 V | 0.2056 / 0.2248 V | 0.1746 / 0.1779 V |
| 10 us | 3e-4 | 30.6 s | 28.6 s | 1.4751 / 1.6101 V | 1.2537 / 1.3709 V | 0.2056 / 0.2248 V | 0.1746 / 0.1779 V |
| 5 us | 1e-4 | 39.5 s | 33.7 s | 1.4795 / 1.6116 V | 1.2550 / 1.3732 V | 0.2058 / 0.2248 V | 0.1747 / 0.1779 V |

From 1 to 10 us at reltol 3e-4 every figure stays within 3.3 mV (thin_oxide_v_3v0 at tt, 27 C, between 1 and 2 us) and the others within 0.1 mV, sg1_drain_v and d2_nws_v within 0.4 mV. Against reltol 1e-4 the 5 us runs read at most 4.5 mV low. The nearest figure to its limit, forward_v at 0.225 V, lies 75 mV under it, so the 5 us ceiling at 3e-4 stands. A point costs 28.6 to 33.4 s on one core with the other core busy, 7.2 to 8.4 s a transient with the model load shared out, at or just past the goal of 8 s.

The whole bench over its 15 points (`signoff sim signoff/vth_extractor.toml soa`, held to two cores with `taskset -c 4,5`, working tree of 1aaebac, cache empty) took 252 s of wall time and 453 s of processor time. Each point took 24.1 to 33.2 s, 6.0 to 8.3 s a transient, with two points running at once. The runs are kept in build/clocked under a hash of the deck with the header and netlist it includes, about 6 MB a point.

The signoff run of `make` at commit 47abe84, with everything before it up to date and the cache empty, held to two cores (`taskset -c 4,5`) while the machine's load average stood near 10, took 1042 s: spec 877 s, faults 162 s, drc, lvs and pex about 35 s each. The soa bench's 15 points took 28.2 to 40.5 s each in that run, 7.1 to 10.1 s a transient, 502 s of its processes' wall time in all, beside the other benches on the same two cores. It ended SIGNOFF OPEN, with thin_oxide_voltage, junction_forward and supply_current failing in spec, all three pending, and soa_loop met at 0.975 or more. `make test` on the same tree and cores before it took 320 s, 754 passed and 8 listed misses. The whole CI job was not run on a clean clone.

## Estimate for the full set of rows

The soa bench adds about 250 s on two cores to the spec check. The supply bench reads the same runs at 3.6 V when it writes the same deck, through the cache, but signoff may run both benches at one point side by side, and then both simulate. The clocked vo and startup benches need runs of their own at 3.3 V and the dosed restart at 3.0 V, 30 more processes of two transients, about 200 s on two cores at the cost above. With the 26 minutes measured at 99f750c, the whole job would take about 34 minutes, over the 30-minute goal and inside the 60-minute limit.
