# Review table

One row for each finding of the design review of the plan ("Design review of the plan", R1 to R16, its second part after the first core, R17 to R26, and its review of the step-3 design, R27 onwards), with the test or run that covers it in this project. "Pending" names the step that will cover it and the row of signoff/pending that holds it open. R20, R21, R26 and R35 have no row yet.

| # | finding | covered by | status |
|---|---|---|---|
| R1 | M2, M4 diode-connected cannot take the irradiation bias | D2 and D4 are ports of sbcs, apart from G12 (VG) and G34, and the benches join them by wires until the mode switches exist; supply and soa benches in both phases | pending, step 3 (vth_extractor:cell:mode_switches, spec:supply_current, spec:thin_oxide_voltage) |
| R2 | VO has a gain of about 5.6 on VX - VR; the Wilson is unbalanced | both Wilson branches are cascoded alike, with diode stacks that put M5/M6 drains and M7/M8 drains at equal voltages; `sbcs.vo_gain` predicts dVO/d(VX - VR) (column vo_gain, 7.71 at tt, 27 C with the kit's n = 1.78), and the ideal-sink runs with VX - VR held at +-2 mV give 4.74, so the UICM figure is 1.6 times too large (tests/test_check.py, a listed miss); `gable-bias check` adds the Wilson offset that unequal M5 and M6 would give (tests/test_check.py, tests/test_invariants.py); the vo bench prints vx_vr_mv at every point | covered (vo bench in the signoff run); the UICM gain is a listed miss |
| R3 | fault 2 as written cannot be caught; "no operating point" must be a named refusal | tests/test_refusals.py: SCM sizes swapped without their sink ratios are refused by `sbcs.solve` ("no nonzero operating point"); SCMs swapped whole are refused by `sbcs.require_stable` naming R12 and R34; the [[fault]] entry scm_swapped_whole plants tests/faults/scm_swapped_whole.patch and `make check` refuses it with "unstable: R12 = 0.058 <= R34 = 0.250" (tests/test_faults.py, signoff's fault check) | covered |
| R4 | sign of VO reversed | tests/test_second_simulation.py: VSG(if = 10) - VSG(if = 0.3) of a diode-connected pfet_g5v0d10v5 from ngspice against n*phi_t*(F(10) - F(0.3)), within 15% | covered |
| R5 | VDD-NWS switch drop lands in VO | NWS is a port of sbcs, joined to VDD by a wire in the benches; the switch does not exist yet | pending, step 3 (vth_extractor:cell:mode_switches) |
| R6 | start-up draws current through every irradiation phase | the start-up sources MS and MS2 take their current from EN, so EN low disarms them; once the loop runs, the copy MPS holds SG at VDD and the sources sit at VSG = 0 (6.9 fA at ff, 100 C, 3.6 V, tests/test_bias_and_startup.py); the clock that drives EN comes with step 3 | pending, step 3 (vth_extractor:spec:supply_current, spec:startup) |
| R7 | the 1.95 V protection collapses in PGI | every 1.8 V device of sbcs sits between VDD and a g5v0d10v5 cascode or between VSS and one; the soa bench and the parking in irradiation come with the switches | pending, step 3 (spec:thin_oxide_voltage, spec:junction_forward) |
| R8 | delvto and mulu0 cannot reach the sensors in the extracted netlist | the track and mob command benches find the sensors in the extracted netlist as the pfet_g5v0d10v5 devices on bulk NWS with gate VG or G34, count them against the schematic's M1 to M4, and read back every step; mob also fails unless the loop current falls by 5 to 15% (tests/test_line_track_mob.py) | covered (track and mob benches in the signoff run) |
| R9 | PGI is never measured | clocked benches for POL = 0 and 1 | pending, step 3 (spec:vo_error/clocked) |
| R10 | a dead loop passes line, track and mob | every bench prints loop_current_ratio, the least loop current of its .op runs (the NWS current less the 1 nA load, over 11) over the tool's i_cal_na, and a row of the project's configuration for each bench (vo_loop, startup_loop, line_loop, track_loop, mob_loop, noise_loop) holds it at 0.5 or more; the plain decks get it from benches/loop_post.py; tests/test_benches.py, tests/test_predictions.py and tests/test_line_track_mob.py hold the least-run choice in both orders, both loads of the vo bench and a row for every bench | covered |
| R11 | the start-up row cannot fail from a phase | final value from the static .op of the same instance | pending, step 3 (spec:startup) |
| R12 | CI and issue budgets unsized | docs/ci-time.md: wall time of one static run, of one 6 ms transient of the extracted sbcs and of the whole CI run | covered |
| R13 | the noise row reads through noise-negative devices | the noise deck sets sqrnoise, so each device's density keeps its sign, and prints an error line when any density is negative or NaN, which fails the run (tests/test_noise.py with planted cells); MCS, the only fully-on nfet_g5v0d10v5, sits at VDS = 0 and gives a positive density | covered |
| R14 | matching sets area; long devices exceed the model bins | `sbcs.size` takes each matched device's gate area from the kit's Pelgrom coefficient (read from models_global.spice) and a sigma per device from the design file, and writes series levels where L would pass 20 um (M3, M4 in two levels, M7, M8 and the sinks in three) | sizing covered; the pair row is pending, step 4 (spec:pair_mismatch) |
| R15 | loop current budget | I is a design input (40 nA target); the calibrated loop runs at 50.5 nA at tt, 27 C and 55.1 nA at fs, 100 C (predictions/vth_extractor.csv), below the 130 nA budget; 11*I = 0.61 uA at most | covered by the predictions; the supply row is pending, step 3 |
| R16 | UICM sizing alone misses the vo row | `calibrate.find_k` scales S3 and S4 by one factor so that the ideal-sink crossing puts VSG1 = VTH at tt, 27 C; tests/test_calibration.py holds the UICM-only error and the calibrated crossing within 2 mV | covered |
| R17 | the start-up does not start the loop | the start-up feeds the mirror gate Y6 and the cascode bias VBN, so its current passes through the cascodes; the vo bench judges VO 1 ms after a power-up from the deck's own initial state as well as at the .op (benches/vo.py, 15 points on the extracted layout); the startup bench measures settle_ms at 3.0, 3.3 and 3.6 V with fresh and dosed sensors; tests/test_benches.py runs the vo bench on the first core (tests/cases/first_core.spice) at ss, -40 C and holds its dead start past 25 mV | covered for power-up; the phase form is pending, step 3 (design:stretch:startup) |
| R18 | no headroom left for the step-3 switches | the nmos cascodes take their gates from the wide-swing bias VBN (MPB, MCPB, MBN) and the mirror gates sit on the cascode drain Y6; `gable-bias predict` writes the headroom of every cascode and mirror group (predictions/vth_extractor.headroom.csv), held against the .op of the drawn cell by tests/test_bias_and_startup.py; the vo bench prints headroom_mv, held by the project's row headroom, min 100 mV | covered |
| R19 | the core's wiring blocks the mode switches | sbcs has the ports NWS, D2, D4 and EN; no start-up current is drawn from a sensor gate (MS and MS2 take it from EN) | covered; the switches are pending, step 3 (design:cell:mode_switches) |
| R22 | the gm/ID sweep cache ignores the deck | the cache key is a hash of the whole sweep deck, which holds the model library's path, VDS, W, L, corner, temperature and any delvto step; the file is written under a temporary name and renamed; tests/test_bias_and_startup.py: test_sweep_cache_misses_when_the_deck_changes (delvto), test_sweep_cache_misses_when_vds_changes, test_sweep_deck_holds_vds_at_half_phi_t_and_the_model_path | covered |
| R23 | figures with no second check | each column of predictions/vth_extractor.csv is held once against an .op of the drawn cell, a second deck or a hand value: vx_cal_mv and vx_uicm_mv against the .op's VX - V(NWS) (test_as_drawn_op.py, within 5% and 30%), i_cal_na against the .op's loop current (within 10%), vo_cal_dosed against the .op with dosed sensors at 3.0 V (within 2 mV), if1 to if4, vo_uicm and the error columns against eqs. 9 and 13 (test_predictions.py), vo_gain against ideal-sink runs at an offset (test_check.py, a listed miss, 7.71 against 4.74); each criterion is shown to reject a flipped sign and a factor of 2; a rebuilt tt, 27 C row must equal the committed one; `predict.lookup` is tested with unequal rows in both orders, a missing or doubled point, and NaN, empty, infinite and text figures, each of which fails | covered, with the vo_gain miss |
| R24 | `gable-bias check` cannot see corners or temperature | check solves the drawn sizes at all 15 points by the UICM and by the ideal-sink runs of the drawn sensors, with M1 and M5 extracted at each point, and fails where either gives abs(VO - VTH) above 25 mV; tests/test_limits.py holds 24.9 and 25.1 mV of both signs for each model, tests/test_check.py holds the ideal-sink figure to the predictions and the extraction to the point solved | covered; the UICM figure stays at -0.05 to -0.08 mV at every point because it depends on I/ISH alone, so only the ideal-sink figure sees the temperature slope (R26) |
| R25 | bad sizes reach ngspice, and ngspice can hang the tool | W or L not above 0 is refused before any run; every field of the design file is checked for type and range, and every command loads it first; the runner fails when ngspice is missing, exits non-zero, prints an error line or runs past 900 s (a hang guard, killed with its process group), and a failed run's temporary folder is removed; tests/test_refusals.py and tests/test_runner.py, with stub ngspice scripts on PATH | covered |
| R27 | the core cannot be cut: in PGI irradiation it draws 30 to 44 uA | M5 and M6 take their sources from S5 and S6, joined to VX and VR by the equal switches MK5 and MK6 on ENB; EN low parks GW, S5, S6, P6, PB and PS at VDD and VBN and Y6 at VSS (MQ groups of sbcs); the phase bench (benches/phase.py) runs NGI and PGI irradiation at 3.6 and 3.0 V by .op on the extracted top cell at all 15 points and prints idd_ua, held by the project's row phase_supply (max 2 uA); tests/test_phase.py runs the same bench on the schematic | covered for the static states; the clocked supply row is pending, step 3d (spec:supply_current) |
| R28 | M5 and M6 see 3.6 V from source to bulk in PGI | the parks of R27; the phase bench prints thin_oxide_v and forward_v of every 1.8 V device and junction in all six .op runs (benches/soa.py, held against a deck of known terminal voltages in tests/test_soa.py), held by the rows phase_thin_oxide (max 1.95 V) and phase_forward (max 0.3 V) | covered for the static states; the clocked soa rows are pending, step 3d (spec:thin_oxide_voltage, spec:junction_forward) |
| R29 | floating mirror drains spike at power-up in simulation | the phase bench runs a 1 ms power-up into the extraction state at ff, 100 C, 3.6 V and at ss, -40 C, 3.0 V on the extracted top cell, from a discharged cell (every node at 0 V), and prints powerup_thin_oxide_v and powerup_forward_v | real on the layout and unmet: MN4 sees 3.11 V (N4 to VSS) at ff, 100 C, 3.6 V and 2.12 V at ss, -40 C, 3.0 V (signoff run of c08afe1) while the start-up lifts VBN to about 2.3 V (docs/modes.md); pending with spec:thin_oxide_voltage, to be mended before the clocked soa row |
| R30 | CI has no room for the clocked benches | one 3 ms clocked run of the extracted top cell is timed in docs/ci-time.md (benches/clocked.py) | pending, step 3b (the tool's batched runs) |
| R31 | in PGI the well moves while the sensor gates float, and SN with SNL is an inverter on one gate signal | SN has its own gate input SNB apart from SNL's NL; the gate holds SG0 and SG1 take T0 and T1B, which hold G12 and G34 for the whole of TI; the order of events is in benches/clocked.py, whose sources stand for the clock | pending, step 3c (the clock cell) and 3d (the clocked soa bench) |
| R32 | a single device cannot be SD2 or SD4 | SD2, SD4 and the ties are transmission gates; `gable-bias predict` checks the overdrive of each half at 3.0 V, ss, -40 C with dosed sensors and at 3.6 V, ff, 100 C with fresh ones and fails unless one half of each gate has 200 mV or more (predictions/vth_extractor.switches.csv); tests/test_modes.py holds each half against the kit model's own vgs - vth at an .op and tests the judgement just past its limit in both orders | covered |
| R33 | the clocked runs overrun CI as the plan counted them | one 3 ms clocked run of the extracted top cell is timed in docs/ci-time.md | pending, step 3d (one clocked deck per point, POL and supply) |
| R34 | two Wilson gains in the plan | the tool's ideal-sink figure 4.74 is the one the predictions carry; the UICM's 7.71 stays a listed miss in tests/misses.txt | covered |

## Mutations of the tool

Each row is a one-line change made to a worktree of commit 4fdf6bd and run against the whole test suite on a warm sweep cache. Every one fails at least one test. The worktrees were removed after their runs. The table was first made on commit e2af5a4. The last row's mutation was written anew for 4fdf6bd, where the vo bench hands its loop currents to cellnet.loop_figures.

| mutation | failed tests | one of them |
|---|---|---|
| gm/ID sweep at VDS = 0.5 V instead of phi_t/2 | 28 | test_as_drawn_op.py::test_op_vo_within_2_mv_of_vth |
| `predict.lookup` returns the corner's first row | 22 | test_predictions.py::test_lookup_takes_the_row_of_its_temperature_in_either_order |
| `vo_gain` divided by `step` instead of `2*step` | 4 | test_invariants.py::test_vo_gain_is_the_ratio_of_the_slopes_in_loop_current |
| sign of vx_cal_mv | 1 | test_predictions.py::test_predict_point_reproduces_the_committed_row |
| sign of vx_uicm_mv | 1 | test_predictions.py::test_predict_point_reproduces_the_committed_row |
| sign of the Wilson offset in `sbcs.solve` | 2 | test_invariants.py::test_wilson_offset_deep_in_weak_inversion_is_n_phi_t_ln_2 |
| check extracts M1 as the Wilson device | 2 | test_check.py::test_check_extracts_every_device_at_the_point_it_solves |
| netlist read without the shared gate and bulk check | 3 | test_netlist.py::test_netlist_group_off_its_shared_gate_or_bulk_refused |
| runner ignores ngspice's exit status | 5 | test_runner.py::test_spice_run_fails_and_removes_its_folder |
| runner ignores error lines | 24 | test_runner.py::test_error_line_fails_the_run |
| runner without its bound | 2 | test_runner.py::test_bench_run_fails |
| `predict.lookup` takes a NaN or empty figure | 12 | test_predictions.py::test_lookup_refuses_a_figure_that_is_not_a_number |
| extract takes W or L not above 0 | 10 | test_refusals.py::test_cli_refuses_a_size_not_above_zero_before_any_run |
| design file sizes not above 0 taken | 9 | test_refusals.py::test_design_field_refused |
| design file `temp = "abc"` taken | 2 | test_refusals.py::test_design_field_refused |
| `netlist` and the other commands skip the design file | 2 | test_refusals.py::test_cli_netlist_refuses_a_garbled_design_file |
| check judges the UICM figure only | 9 | test_limits.py::test_check_limit_25_mv |
| check extracts M1 at tt, 27 C at every point | 1 | test_check.py::test_check_extracts_every_device_at_the_point_it_solves |
| loop current counts the 1 nA load with the wrong sign | 2 | test_predictions.py::test_loop_current_leaves_the_load_out |
| vo bench guards the loop of the sink load only | 1 | test_predictions.py::test_vo_bench_reports_the_starved_loop_of_either_load[source] |
