Design review
=============

Each finding of the project's design review of the plan has one row here. The findings are those of "Design review of the plan" (R1 to R16), of its section "Review after the first core landed" (R17 to R26) and of its section "Review of the step-3 design" (R27 to R35), of its section "Review of the switched extractor in clocked operation" (R36 to R43) and of that section's "Review of the plan for steps 3d-3g" (R44 to R46). A row gives the case that would fail in the circuit or the tool if the finding were not mended, taken from the finding's description in that review, with its severity, the fix in this project and the test or run that covers it. "Pending" names the step that will cover a row and the row of signoff/pending that holds it open. R20, R21, R26 and R35 have no row yet.

Severity
--------

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - severity
     - meaning
   * - high
     - A limit of the specification is missed by the circuit, or a device is overstressed.
   * - medium
     - A figure or a check is wrong or missing, but the circuit misses no limit.
   * - low
     - Cost, run time or form.
   * - study
     - A question that a study of the design answers, with no limit missed.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 22 12

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - R1
     - M2 and M4 are diode-connected and cannot take the irradiation bias. In NGI at 3.6 V, holding M2's gate at 0 V with its source at VDD turns M2 fully on (tens of uA), and PGI forward-biases its drain into the well by 3.3 V.
     - high
     - D2 and D4 are ports of sbcs, apart from G12 (VG) and G34. The benches join them by wires until the mode switches exist.
     - The supply and soa benches in both phases.
     - pending, step 3 (vth_extractor:cell:mode_switches, spec:supply_current, spec:thin_oxide_voltage)
   * - R2
     - VO has a gain of about 5.6 on VX - VR, and the Wilson is unbalanced. The diode-connected device of each Wilson pair gives the pair unequal drain voltages (0.4 V against 2.5 V), so a 5% mirror error from channel-length modulation is 1.3 mV of VX - VR and 7 mV of VO, and 4.5 mV of VX - VR uses the whole 25 mV.
     - high
     - Both Wilson branches are cascoded alike, with diode stacks that put the M5/M6 drains and the M7/M8 drains at equal voltages. ``sbcs.vo_gain`` predicts dVO/d(VX - VR) (column vo_gain, 7.71 at tt, 27 C with the kit's n = 1.78). The ideal-sink runs with VX - VR held at +-2 mV give 4.74, so the UICM figure is 1.6 times too large. ``gable-bias check`` adds the Wilson offset that unequal M5 and M6 would give.
     - tests/test_check.py holds the UICM gain (a listed miss) and, with tests/test_invariants.py, the Wilson offset. The vo bench prints vx_vr_mv at every point.
     - covered (vo bench in the signoff run), the UICM gain is a listed miss
   * - R3
     - Fault 2 as written cannot be caught. Swapping only the SCM sizes leaves no nonzero operating point, and at the design current R12 > R34 still holds, so the check crashes or passes.
     - medium
     - SCM sizes swapped without their sink ratios are refused by ``sbcs.solve`` ("no nonzero operating point"). SCMs swapped whole are refused by ``sbcs.require_stable``, which names R12 and R34. The [[fault]] entry scm_swapped_whole plants tests/faults/scm_swapped_whole.patch, and ``make check`` refuses it with "unstable: R12 = 0.058 <= R34 = 0.250".
     - tests/test_refusals.py, tests/test_faults.py and signoff's fault check.
     - covered
   * - R4
     - The sign of VO is reversed. With M1 twice as wide the true VO is VTH - 89 mV, while the thesis's eq. 5 copied into magnitudes predicts VTH + 89 mV. Every check at if = 3 has F = 0 and cannot see it.
     - medium
     - ``acm.vo`` takes VO = VTH + n*phi_t*F(if1) in magnitudes.
     - tests/test_second_simulation.py holds VSG(if = 10) - VSG(if = 0.3) of a diode-connected pfet_g5v0d10v5 from ngspice against n*phi_t*(F(10) - F(0.3)), within 15%.
     - covered
   * - R5
     - The drop of the VDD-NWS switch lands in VO. 11*I = 1.1 uA through a 10 kOhm switch at ss, -40 C, 3.0 V is 11 mV of vo_error, and its change over 3.0 to 3.6 V is 0.3% of the 1% line row.
     - medium
     - NWS is a port of sbcs, joined to VDD by a wire in the benches. The switch does not exist yet.
     - None until the switch exists.
     - pending, step 3 (vth_extractor:cell:mode_switches)
   * - R6
     - The start-up draws current through every irradiation phase. With the loop cut, a start-up that injects while the loop is at zero current stays on for 1 ms, and a W/L 1/20 pfet_g5v0d10v5 at 2.6 V overdrive carries about 9 uA against 2 uA.
     - high
     - The start-up sources MS and MS2 take their current from EN, so EN low disarms them. Once the loop runs, the copy MPS holds SG at VDD and the sources sit at VSG = 0 (6.9 fA at ff, 100 C, 3.6 V). The clock that drives EN comes with step 3.
     - tests/test_bias_and_startup.py, at the .op of ff, 100 C, 3.6 V.
     - pending, step 3 (vth_extractor:spec:supply_current, spec:startup)
   * - R7
     - The 1.95 V protection collapses in PGI, and nothing gates it. PGI at 3.6 V puts G12 and G34 at VDD and VX and VR at 0 V, so a sink cascode biased from G34 leaves its 1.8 V sink at about 3.0 V, and the M5/M6 sources at 0 V under a VDD well see 3.6 V.
     - high
     - Every 1.8 V device of sbcs sits between VDD and a g5v0d10v5 cascode or between VSS and one. The parking in irradiation comes with the switches.
     - The soa bench, which comes with the switches.
     - pending, step 3 (spec:thin_oxide_voltage, spec:junction_forward)
   * - R8
     - delvto and mulu0 cannot reach the sensors in the extracted netlist. Signoff renumbers devices, so ``alter @m.x...`` names no device and the run is void. ``altermod`` also moves the switches, one of which opens at ss, -40 C, -0.4 V, and a step that hits only dummies passes mob with 0.0%.
     - medium
     - The track and mob command benches find the sensors in the extracted netlist as the pfet_g5v0d10v5 devices on bulk NWS with gate VG or G34, count them against the schematic's M1 to M4, and read back every step. mob also fails unless the loop current falls by 5 to 15%.
     - tests/test_line_track_mob.py, and the track and mob benches in the signoff run.
     - covered (track and mob benches in the signoff run)
   * - R9
     - PGI is never measured. The benches tie POL one way, so the PGI extractor ships unsigned though the amplifier reads it, and NWS swinging from 3.6 V to 0 V can forward-bias VX and VR if the tie and the pull-down race.
     - high
     - None yet, because the clocked benches do not exist.
     - The clocked benches for POL = 0 and 1.
     - pending, step 3 (spec:vo_error/clocked)
   * - R10
     - A dead (zero-current) loop passes line, track and mob. At ss, -40 C a start-up that needs more than 3.0 V leaves the .op on the zero-current solution, where VO = VTH - 0.28 V tracks delvto with slope 1.00 and moves 0.3% with mulu0 and 0.5% with supply.
     - high
     - Every bench prints loop_current_ratio, the least loop current of its .op runs (the NWS current less the 1 nA load, over 11) over the tool's i_cal_na. A row of the project's configuration for each bench (vo_loop, startup_loop, line_loop, track_loop, mob_loop, noise_loop) holds it at 0.5 or more. The plain decks get it from benches/loop_post.py.
     - tests/test_benches.py, tests/test_predictions.py and tests/test_line_track_mob.py hold the least-run choice in both orders, both loads of the vo bench and a row for every bench.
     - covered
   * - R11
     - The start-up row cannot fail from a phase, and can fail for no reason from power-up. A final value taken at the phase end makes any waveform settle, and a power-up in an irradiation half-period reads VDD until the next phase.
     - medium
     - The final value is to come from the static .op of the same instance.
     - None until the clocked start-up exists.
     - pending, step 3 (spec:startup)
   * - R12
     - The CI and issue budgets are unsized. About 90 clocked 6 ms runs of the extracted block at 25 to 50 s each take 19 to 38 min on 2 cores before install, DRC, LVS and Monte Carlo, and "a few seconds a run" is 10 times low.
     - low
     - The parts of a CI run are timed.
     - The CI time document gives the wall time of one static run, of one 3 ms clocked run of the extracted top cell and of the whole CI run.
     - covered
   * - R13
     - The noise row reads through devices that the kit makes noise-negative. Fully-on nfet_g5v0d10v5 switches give negative thermal noise, so .noise reads low or NaN.
     - medium
     - The noise deck sets sqrnoise, so each device's density keeps its sign, and prints an error line when any density is negative or NaN, which fails the run. MCS, the only fully-on nfet_g5v0d10v5, sits at VDS = 0 and gives a positive density.
     - tests/test_noise.py with planted cells.
     - covered
   * - R14
     - Matching sets area, and long devices exceed the model bins. For a 5 mV pair sigma M5 and M6 need about 1000 um2 each, and M7 and M8 at the thesis's S = 0.07 need L of about 40 um, past the kit's bins.
     - high
     - ``sbcs.size`` takes each matched device's gate area from the kit's Pelgrom coefficient (read from models_global.spice) and a sigma per device from the design file. It writes series levels where L would pass 20 um (M3 and M4 in two levels, M7, M8 and the sinks in three).
     - tests/test_limits.py (test_split_stacks_past_the_model_bin_length, 19.99 and 20.01 um) for the levels. The pair row comes with step 4.
     - sizing covered, the pair row is pending, step 4 (spec:pair_mismatch)
   * - R15
     - The loop current has no budget. 11*I returns through NWS, and with ISH up about 30% at ff, 100 C, 3.6 V, I must stay below about 130 nA at tt, 27 C to keep 2 uA with the start-up and the clock.
     - high
     - I is a design input (40 nA target). The calibrated loop runs at 50.5 nA at tt, 27 C and 55.1 nA at fs, 100 C, below the 130 nA budget, and 11*I is 0.61 uA at most.
     - predictions/vth_extractor.csv.
     - covered by the predictions, the supply row is pending, step 3
   * - R16
     - UICM sizing alone misses the vo row by about 2 times. pfet_g5v0d10v5 SCMs at the UICM sizes (S1 = S2 = 1, N = 1, if3 = 70, J = 8) with ideal sinks at tt, 27 C settle at 17 nA instead of about 32 nA, with VO - VTH = -53.5 mV against 25 mV.
     - high
     - ``calibrate.find_k`` scales S3 and S4 by one factor so that the ideal-sink crossing puts VSG1 = VTH at tt, 27 C.
     - tests/test_calibration.py holds the UICM-only error and the calibrated crossing within 2 mV.
     - covered
   * - R17
     - The start-up does not start the loop. After a power-up from 0 to 3.0 V in 10 us at ss, -40 C, VO is 4.8 mV at 1 ms and 50 mV at 3 ms against 1.22 V at the .op, because MS injects below the cascodes whose gates sit on Y6, which the dead loop holds low. The .op finds the live state, so a vo bench at the .op alone passes.
     - high
     - The start-up feeds the mirror gate Y6 and the cascode bias VBN, so its current passes through the cascodes.
     - The vo bench judges VO 1 ms after a power-up from the deck's own initial state as well as at the .op (benches/vo.py, 15 points on the extracted layout). The startup bench measures settle_ms at 3.0, 3.3 and 3.6 V with fresh and dosed sensors. tests/test_benches.py runs the vo bench on the first core (tests/cases/first_core.spice) at ss, -40 C and holds its dead start past 25 mV.
     - covered for power-up, the phase form is pending, step 3 (design:stretch:startup)
   * - R18
     - No headroom is left for the step-3 switches. MC7 has a vds of 40.2 mV against a vdsat of 44.1 mV at ss, -40 C, 3.0 V, and 18.7 against 50.6 mV at sf, -40 C, 3.0 V with dosed sensors, and the switch in series with M5 and the NWS switch drop must come out of that.
     - high
     - The nmos cascodes take their gates from the wide-swing bias VBN (MPB, MCPB, MBN), and the mirror gates sit on the cascode drain Y6.
     - ``gable-bias predict`` writes the headroom of every cascode and mirror group (predictions/vth_extractor.headroom.csv), held against the .op of the drawn cell by tests/test_bias_and_startup.py. The vo bench prints headroom_mv, held by the project's row headroom (min 100 mV).
     - covered
   * - R19
     - The core's wiring blocks the mode switches. It has no NWS net, M2 and M4 are hard-wired diodes and there is no enable. MS sources from G34, which PGI holds at VDD, so MS would drive the 1.8 V mirror in irradiation.
     - high
     - sbcs has the ports NWS, D2, D4 and EN. No start-up current is drawn from a sensor gate (MS and MS2 take it from EN).
     - None yet. The switches come with step 3.
     - covered, the switches are pending, step 3 (design:cell:mode_switches)
   * - R22
     - The gm/ID sweep cache ignores the deck. Its key is kit, device, W, L, corner and temperature, so a sweep at VDS = 0.5 V instead of phi_t/2 passes all 106 tests on a warm cache and ``make size`` reuses stale sweeps. The cache file is not written atomically.
     - medium
     - A cache file holds one corner's batch of sweeps under a hash of the whole batch deck, which holds the model library's path and the VDS, W, L, temperature and any delvto step of every sweep in it. The file is written under a temporary name and renamed. The crossings and flicker runs are cached the same way.
     - tests/test_bias_and_startup.py, with these tests:

       * test_sweep_cache_misses_when_the_deck_changes (delvto)
       * test_sweep_cache_misses_when_vds_changes
       * test_sweep_deck_holds_vds_at_half_phi_t_and_the_model_path
     - covered
   * - R23
     - Figures have no second check. vo_gain halved, vx_uicm_mv and vx_cal_mv with the sign flipped, and a lookup that returns the wrong temperature's row each pass every test, and a NaN VTH in the predictions passes the vo post step with vo_error_mv = nan.
     - medium
     - Each column of predictions/vth_extractor.csv is held once against an .op of the drawn cell, a second deck or a hand value. Each criterion is shown to reject a flipped sign and a factor of 2, and a rebuilt tt, 27 C row must equal the committed one.
     - The columns are held as follows:

       * vx_cal_mv and vx_uicm_mv against the .op's VX - V(NWS) (test_as_drawn_op.py, within 5% and 30%)
       * i_cal_na against the .op's loop current (within 10%)
       * vo_cal_dosed against the .op with dosed sensors at 3.0 V (within 2 mV)
       * if1 to if4, vo_uicm and the error columns against eqs. 9 and 13 (test_predictions.py)
       * vo_gain against ideal-sink runs at an offset (test_check.py, a listed miss, 7.71 against 4.74)

       ``predict.lookup`` is tested with unequal rows in both orders, a missing or doubled point, and NaN, empty, infinite and text figures, each of which fails.
     - covered, with the vo_gain miss
   * - R24
     - ``gable-bias check`` cannot see corners or temperature. Its UICM solve depends only on I/ISH and gives -0.05 mV at all 15 points while the bench measures up to 16.14 mV, and it takes M5's extraction at tt, 27 C everywhere.
     - medium
     - check solves the drawn sizes at all 15 points by the UICM and by the ideal-sink runs of the drawn sensors, with M1 and M5 extracted at each point, and fails where either gives abs(VO - VTH) above 25 mV.
     - tests/test_limits.py holds 24.9 and 25.1 mV of both signs for each model. tests/test_check.py holds the ideal-sink figure to the predictions and the extraction to the point solved.
     - covered. The UICM figure stays at -0.05 to -0.08 mV at every point because it depends on I/ISH alone, so only the ideal-sink figure sees the temperature slope (R26).
   * - R25
     - Bad sizes reach ngspice, and ngspice can hang the tool. W = 0 or L < 0 reaches ngspice ("could not find a valid modelname") and leaves temporary folders, a cascode W = 0 passes size, netlist and check, ``netlist`` accepts a garbled design file, and a hung ngspice blocks forever.
     - medium
     - W or L not above 0 is refused before any run. Every field of the design file is checked for type and range, and every command loads it first. The runner fails when ngspice is missing, exits non-zero, prints an error line or runs past 900 s (a hang guard, killed with its process group), and a failed run's temporary folder is removed.
     - tests/test_refusals.py and tests/test_runner.py, with stub ngspice scripts on PATH.
     - covered
   * - R27
     - The core cannot be cut, so in PGI irradiation it draws 30 to 44 uA. With VX, VR, D2 and D4 tied to NWS = 0 V and the gates at VDD, GW collapses to 1.3 to 1.8 V and turns MPS and MPB fully on (30.3 uA at ss, -40 C, 3.0 V and 44.1 uA at ff, 100 C, 3.6 V). In NGI the loop keeps running through the ties (0.63 to 0.78 uA).
     - high
     - M5 and M6 take their sources from S5 and S6, joined to VX and VR by the equal switches MK5 and MK6 on ENB. EN low parks GW, S5, S6, P6, PB and PS at VDD and VBN and Y6 at VSS (MQ groups of sbcs).
     - The phase bench (benches/phase.py) runs NGI and PGI irradiation at 3.6 and 3.0 V by .op on the extracted top cell at all 15 points and prints idd_ua, held by the project's row phase_supply (max 2 uA). tests/test_phase.py runs the same bench on the schematic.
     - covered for the static states, the clocked supply row is pending, step 3d (spec:supply_current)
   * - R28
     - M5 and M6 see 3.6 V from source to bulk in PGI. In the same state at 3.6 V, VSB of M5 and M6 is 3.61 V (bulk on VDD, source on VX = 0 V), MPB and MPS see 1.81 to 2.13 V gate to source, and GW floats.
     - high
     - The cut and the parks of R27.
     - The phase bench prints thin_oxide_v and forward_v of every 1.8 V device and junction in all six .op runs (benches/soa.py, held against a deck of known terminal voltages in tests/test_soa.py), held by the rows phase_thin_oxide (max 1.95 V) and phase_forward (max 0.3 V).
     - covered for the static states, the clocked soa rows are pending, step 3d (spec:thin_oxide_voltage, spec:junction_forward)
   * - R29
     - Floating mirror drains spike at power-up in simulation. On a plain 10 us power-up of the schematic at ff, 100 C, 3.6 V, N7, N2 and N4 sit at 1.3 to 1.74 V and reach 8.1 to 8.25 V for about 1 us at 13.4 us, which the soa row reads as a voltage across the 1.8 V devices on those nodes.
     - high
     - The drains were real on the layout (3.11 V across MN4 at ff, 100 C, 3.6 V in the phase bench's power-up at a863b50), and R36's mends cover them: the bounded start-up chains and the capacitors on every node of the sink stacks.
     - The phase bench's power-up at ff, 100 C, 3.6 V and ss, -40 C, 3.0 V (powerup_thin_oxide_v, 1.58 and 1.14 V in the signoff run of `make` at b0ac993), the soa bench's power-ups at every point, and tests/test_hazards.py on the cut of tests/cases/hazards (9.19 V on the cells of c4ca55a, 1.39 V on the committed ones).
     - covered
   * - R30
     - CI has no room for the clocked benches. CI took 1645 s on two cores for the static rows alone, each ngspice start loads the kit's models in about 3 s, and about 90 clocked runs of 3 ms are still to come.
     - low
     - The tool's runs of one corner share one ngspice process: its sweeps, ideal-sink crossings, flicker runs and headroom runs. Cold on two cores, ``gable-bias predict`` went from 1066 s and 363 ngspice processes to 90 s and 19, and the clean-clone CI job from 2330 s to 1240 s ("CI time").
     - tests/test_batching.py holds the batched tables to the unbatched ones within 0.01 mV and 0.1%. One 3 ms clocked run of the extracted top cell (benches/clocked.py) is timed in the CI time document.
     - covered for the tool's runs. The CI goal of 20 minutes for today's rows is missed by 40 s, and the clocked benches are pending, step 3d.
   * - R31
     - In PGI the well moves while the sensor gates float, and SN with SNL is an inverter on one gate signal. With POL = 1 and CLK rising, if the gate hold opens on the same edge as SN closes, G12 follows NWS up by about 0.9 V per volt and is clamped near VDD + 0.6 V by SG1's p+ drain, so forward_v fails. Each IR1 edge also passes SNL's on-current from VDD to VSS.
     - high
     - SN has its own gate input SNB apart from SNL's NL. The gate holds SG0 and SG1 take T0 and T1B, which hold G12 and G34 for the whole of TI.
     - The cell clock makes the order of events, and its bench (benches/clock.py) fails an overlap of SN and SNL and prints every gap, at every corner, both supplies and both POL, with the extracted modes as its load. The clock is placed in the top cell, and the soa bench runs the top cell with it through power-up and both phase changes and prints both cases by name: sg1_drain_v, the forward bias of SG1's drains from CLK's rise with POL = 1, and d2_nws_v, D2 over NWS from EN's rise.
     - covered (the clock's order, and the soa bench's two named cases at every point: sg1_drain_v at most 0.055 V and d2_nws_v at most 0.015 V in the signoff run of `make` at b0ac993, against 0.97 to 1.19 V for sg1_drain_v before the mends)
   * - R32
     - A single device cannot be SD2 or SD4. At 3.0 V and -40 C with dosed sensors G34 is about 1.18 V, and a pfet_g5v0d10v5 with its gate at 0 V and bulk on VDD sits 0.35 V or more below threshold, so M4 never becomes a diode within the phase. At 3.6 V, ff, 100 C, G12 is about 2.6 V and an nfet alone has no overdrive.
     - high
     - SD2, SD4 and the ties are transmission gates. ``gable-bias predict`` checks the overdrive of each half at 3.0 V, ss, -40 C with dosed sensors and at 3.6 V, ff, 100 C with fresh ones, and fails unless one half of each gate has 200 mV or more (predictions/vth_extractor.switches.csv).
     - tests/test_modes.py holds each half against the kit model's own vgs - vth at an .op and tests the judgement just past its limit in both orders.
     - covered
   * - R33
     - The clocked runs overrun CI as the plan counted them. The plan's lists give 150 clocked runs, which at 25 to 50 s for 6 ms take 31 to 62 min on 2 cores, on top of the 27 min measured at the time.
     - low
     - One ngspice process runs every transient that the soa bench needs at a point (3.6 and 3.0 V, POL 0 and 1, 3 ms each), so the models load once a point (R42).
     - The soa bench's cost in "CI time" (section "The clocked run of the top cell") and the CI job's time there.
     - covered for the soa bench; the clocked supply, vo and startup benches are pending with their rows
   * - R34
     - The plan gives two Wilson gains, 5.6 mV per mV of VX - VR in its section 2 and 7.7 in its section 5. At 2 mV of VX - VR the budget term differs by 4 mV between them.
     - medium
     - The tool's ideal-sink figure 4.74 is the one the predictions carry.
     - The UICM's 7.71 stays a listed miss in tests/misses.txt.
     - covered
   * - R36
     - The 1.8 V sinks are overstressed at every EN rise and at power-up. The start-up lifts VBN to 1.6 to 3.0 V within 0.8 to 2.4 us while Y6 needs 2.8 to 30 us, so the cascodes conduct over sinks that are still off and N2, N4 and N7 have no path down: 2.33 V held for over 1 us on MN4 at fs, 100 C, 3.0 V, 3.16 V at ff, 100 C, 3.6 V, 2.49 V at power-up at sf, -40 C, 3.6 V, and 4.29 V from MN2's inner node to N2 at sf, -40 C, 3.6 V in the soa bench.
     - high
     - Both start-up sources are a short switch on SG over an always-on chain of four 0.42/20 um levels, sized by the tool so that the chain's current is at most the loop's 11 I; a single source drove about 1.5 uA into the mirror, and the loop's start surge then fed VBN to 3.4 V through MPB. A MOS capacitor on the drain and every inner node of M7, M8, MN2 and MN4, sized by the tool from one level's inversion charge over 0.5 V, holds the charge wave that runs up the stack as Y6 turns the sinks on ("sbcs", section Sizing).
     - tests/test_hazards.py::test_r36 (the cut of sbcs and modes in tests/cases/hazards: 9.19 V on the cells of c4ca55a, 1.39 V on the committed ones); the soa bench's thin_oxide_v, at most 1.608 V (fs, 100 C) at 3.6 V and 1.371 V at 3.0 V over the 15 points of the signoff run of `make` at b0ac993.
     - covered
   * - R37
     - SG1's drain junction is forward-biased by up to 1.19 V as NWS returns. POL = 1, CLK rising: SN lifts NWS from 0 to VDD in about 14 ns, and the sensors' oxide kicks G12 and G34 above VDD while SG1 (1/0.5 um) holds them.
     - high
     - The tool sizes SG1G12 and SG1G34 (4 x 19.33/0.5 and 5 x 19.74/0.5 um) for the sensors' oxide current at the fastest NWS edge SN can make, with at most 0.3 V across them. Because so wide a hold turns the sensors off within nanoseconds at TI's rise, their gates take T1B through an always-on chain of two levels, sized by the tool from the sensors' channel charge and the ties' conductance ("modes", section Sizing).
     - tests/test_hazards.py::test_r37 (1.05 V on the cells of c4ca55a, 0.03 V on the committed ones); the soa bench's sg1_drain_v, at most 0.055 V over the 15 points of the signoff run at b0ac993.
     - covered
   * - R38
     - The inner nodes of the sensors' series stacks float in PGI irradiation: M3_1 and M4_1 sit 0.99 V above NWS at NL's rise at ss, -40 C, 3.0 V, POL = 1, and 0.52 V above it at the phase's end.
     - medium
     - Every inner node of every sensor group is tied to NWS by a transmission gate inside sbcs, nfet on ENB and pfet on EN (MTM31, MTM41), so the ports are unchanged and the nodes are tied over the whole of TI's window.
     - tests/test_hazards.py::test_r38 (0.83 V on the cells of c4ca55a, 0.08 V on the committed ones); the soa bench's forward_v covers every sensor node.
     - covered
   * - R39
     - Parked nodes go below VSS at EN's fall and as NWS falls: N2 reaches -0.56 V and holds -0.26 V, and MN2's inner node -0.44 V at EN's fall, where fast parks of Y6 and VBN turned the long sink and bias stacks off faster than their channels drain.
     - medium
     - No park on VBN, which MBN discharges slowly enough for its inner nodes to follow; Y6 parks on N8, so M8 discharges its own gate and every sink turns off at its own pace; Y5 parks high so that MCPB, MC6 and MCPS stay off with VBN unparked; every park is 0.42/0.5 um; the sink stacks' capacitors.
     - tests/test_hazards.py::test_r39 (-0.55 V on the cells of c4ca55a, -0.10 V on the committed ones); the soa bench's forward_v, at most 0.225 V over the 15 points of the signoff run at b0ac993.
     - covered
   * - R40
     - The clock's pmos stacks lift their inner nodes 0.75 to 1.03 V above VDD when their gates rise, and its nmos stacks put theirs 0.5 to 0.79 V below VSS.
     - medium
     - Each delay stage is a short switch at its node over an always-on chain; stage outputs are buffered; the logic's stacks are ordered so that no device turns off beside a floating inner node, at a quarter of the channel area; NL carries a capacitor unit and TI's driver is four times the logic size ("clock", sections Circuit and Results).
     - tests/test_clock_stage.py (the stage of c4ca55a 0.53 V, the committed stage 0.03 V); the clock bench's row clock_forward, at most 0.217 V over the 15 points of the signoff run at b0ac993, and the soa bench over the clock in the top cell.
     - covered
   * - R41
     - Trapezoidal integration rings in the clocked runs: one of twenty schematic runs alternated the supply current by +-3 uA and put VO 7.4 mV off.
     - medium
     - Every transient deck of the benches uses gear integration.
     - tests/test_gear.py holds every transient deck the benches write to method=gear, and fails for a bench that writes one without being listed.
     - covered
   * - R42
     - A clocked run costs 13 to 20 s, not 6 to 7 s.
     - low
     - One ngspice process runs the four transients of a point, with a 5 us step ceiling and reltol 3e-4 chosen by a run at several settings.
     - The recorded runs in "CI time" (section "The clocked run of the top cell"): 6.7 to 7.0 s a 3 ms transient on one core with the model load shared out, against the goal of 8 s.
     - covered
   * - R43
     - The temperature slope is the kit's middle nodes of both sensor pairs, and no lever tried reaches 5 mV: +15.86, -0.06 and -13.44 mV at -40, 27 and 100 C from ideal-sink runs at tt.
     - study
     - None here. The committed design keeps the specification's 25 mV with about 6 mV to spare.
     - None yet.
     - pending, step 3g (the temperature study)
   * - R44
     - The clocked rows cost about 240 runs a signoff run, not 90, and break the 60 minutes at 13 to 20 s a run.
     - high
     - The cost work came first (R42), and the soa bench shares one process among the four transients of a point.
     - The CI times in "CI time", with the soa bench built.
     - partly covered; the clocked supply, vo and startup benches and the fault m1_twice_wide's re-run of vo are to come with their rows (vth_extractor:spec:supply_current and design:bench:vo_clocked in signoff/pending)
   * - R45
     - Two hazard requirements were narrower than their own failing cases: the sink bound named 3.6 V at ff and ss only, and the park requirement named the NWS edges only.
     - medium
     - The soa bench judges every junction and 1.8 V device of every cell over power-up, both EN edges and both NWS edges, at 3.6 and 3.0 V, both POL, every corner and temperature. The rows soa_thin_oxide_3v0 and soa_forward_3v0 of the project hold the 3.0 V figures.
     - The soa rows in the signoff run at b0ac993: thin_oxide_v_3v0 at most 1.371 V and forward_v_3v0 at most 0.214 V.
     - covered
   * - R46
     - The area budget left out the clock, which alone exceeds the area row: the whole top cell near 69,000 um2 against 30,000 um2.
     - low
     - None yet. The top cell with the clock and the mends measures 106,183 um2; the compaction is step 4.
     - The stretch row area, printed in every signoff run.
     - pending, step 4 (design:stretch:area)

Found while mending the clocked hazards
----------------------------------------

The first signoff run of the merged mends failed junction_forward at 10 of the 15 points during the power-up, and the clock bench's overlap check at ss, -40 C. Each row was found in that run and tried in scratch runs of the soa bench's decks before it was built ("modes: mode switches, and the top cell vth_extractor", section "Power-up faults found while mending").

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 22 12

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - M1
     - The soa deck's DC solution with every source at 0 V let the 1 nA load pull VG 0.32 to 0.47 V under VSS before the ramp began.
     - medium
     - The load's current ramps up with VDD in benches/clocked.py.
     - The soa bench's runs (VG at 0 V at t = 0).
     - covered
   * - M2
     - With EN and ENB both near half of a ramping VDD, the parks of S5 and S6 and the cut switches lifted VR and VX 0.45 to 0.50 V over NWS, POL = 1, -40 C.
     - high
     - MK5 and MK6 are 0.42/2 um.
     - The soa bench's forward_v at every point.
     - covered
   * - M3
     - The diode from MS2 to VBN turned off as SG rose and lifted the node between them 0.29 V over VDD.
     - medium
     - MS2 feeds VBN through the same always-on chain as MS.
     - The soa bench's forward_v; tests/test_mends.py holds MSV to MSC's levels.
     - covered
   * - M4
     - Capacitors from PB and PS to VSS held them near 1.5 V while VDD ramped on, 2.12 V across MPS, when EN rose early in the ramp.
     - high
     - PB's and PS's capacitors are pfets in VDD's well, eight cascode gates each.
     - The soa bench's thin_oxide_v; tests/test_mends.py holds the capacitors' form and size.
     - covered
   * - M5
     - During the ramp NL sat near half of VDD beside a half-on SN (0.53 V and VDD - V(SNB) 0.51 V at ss, -40 C, 3.0 V), which the clock bench's overlap check fails.
     - medium
     - One capacitor unit from NL to VSS.
     - The clock bench at every point.
     - covered
   * - M6
     - NWS's return lifted TI 0.39 V over VDD in the clock bench, through 18 fF of track beside it in modes and a logic-size driver.
     - medium
     - TI's driver is four times the logic size.
     - The clock bench's clock_forward at every point.
     - covered

Trial as a new user
-------------------

The tool was tried as a new user would try it, on a clean clone at 315efe7 on two shared cores. Each problem it showed has a row here in the same form as the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 22 12

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - T1
     - ``make`` fails in pip wherever the first python3 on PATH is 3.11, because numpy 2.5.5 needs 3.12 while pyproject.toml claimed 3.11, and only .ci/run named a newer interpreter.
     - medium
     - The Makefile takes the first of python3.13, python3.12 and python3 that runs and reports 3.12 or newer, and refuses in one line naming the version it found. pyproject.toml states the same floor, and .ci/run no longer names an interpreter.
     - tests/test_setup.py, with stub interpreters reporting 3.11, 3.12 and 3.13, broken pyenv shims and an empty HOME.
     - covered
   * - T2
     - ``gable-bias size`` took 84 s to refuse N = 1, J = 1, if3 = 5, where R12 < R34 with if3 > if1, and the refusal was a calibration message that named neither resistance.
     - medium
     - ``size`` computes R12 and R34 of the UICM sizing from the design file alone, before any run, and refuses R12 <= R34 naming both.
     - tests/test_refusals.py::test_cli_size_refuses_r12_below_r34_before_any_run and ::test_cli_size_passes_r12_just_above_r34.
     - covered
   * - T3
     - A temperature of 500 C reached ngspice and came back as "Vsat at current temperature ... not positive".
     - low
     - Temperatures outside -40 to 100 C, the span at which the kit characterises its cells, are refused before any run by the design file, ``extract`` and every batched run.
     - tests/test_refusals.py (temperature tests), tests/test_batching.py::test_batches_refuse_a_temperature_or_dose_past_the_range_before_any_run.
     - covered
   * - T4
     - ``extract --delvto 5`` printed "best spread nan%".
     - low
     - A delvto outside 0 to -1 V is refused before any run, and a sweep with no positive window names that instead of a NaN spread.
     - tests/test_refusals.py (delvto tests).
     - covered
   * - T5
     - Ctrl-C during ``predict`` took 74 s and ended in a traceback, because the worker threads waited for their ngspice runs.
     - low
     - An interrupt ends every running ngspice process group, drops the queued runs and prints one line. Tables and caches are written under a temporary name and renamed.
     - tests/test_batching.py::test_ctrl_c_ends_predict_within_seconds_and_writes_nothing.
     - covered
   * - T6
     - ``size`` and ``check`` printed nothing while they ran.
     - low
     - ``size``, ``predict`` and ``check`` print a line a step with its count and the time since the start.
     - tests/test_batching.py::test_predict_prints_every_step_with_its_count_and_time and ::test_progress_line_names_the_step_its_count_and_the_time.
     - covered
   * - T7
     - ``predict`` ran a fixed two workers and one ngspice process for every crossing and sweep, so a cold run had done 12 of 15 points after 15 minutes.
     - medium
     - The runs of a corner share one ngspice process, and the workers follow the CPU affinity. The figures before and after are in the CI time document.
     - tests/test_batching.py: the batched tables against the unbatched ones (tests/cases/unbatched) within 0.01 mV and 0.1%, one point alone against a batch, and the worker count on one and four cores.
     - covered

Mutations of the tool
---------------------

Each row is a one-line change made to a worktree of commit 4fdf6bd and run against the whole test suite on a warm sweep cache. Every one fails at least one test. The worktrees were removed after their runs. The table was first made on commit e2af5a4. The last row's mutation was written anew for 4fdf6bd, where the vo bench hands its loop currents to ``cellnet.loop_figures``.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - mutation
     - failed tests
     - one of them
   * - gm/ID sweep at VDS = 0.5 V instead of phi_t/2
     - 28
     - test_as_drawn_op.py::test_op_vo_within_2_mv_of_vth
   * - ``predict.lookup`` returns the corner's first row
     - 22
     - test_predictions.py::test_lookup_takes_the_row_of_its_temperature_in_either_order
   * - ``vo_gain`` divided by ``step`` instead of ``2*step``
     - 4
     - test_invariants.py::test_vo_gain_is_the_ratio_of_the_slopes_in_loop_current
   * - sign of vx_cal_mv
     - 1
     - test_predictions.py::test_predict_point_reproduces_the_committed_row
   * - sign of vx_uicm_mv
     - 1
     - test_predictions.py::test_predict_point_reproduces_the_committed_row
   * - sign of the Wilson offset in ``sbcs.solve``
     - 2
     - test_invariants.py::test_wilson_offset_deep_in_weak_inversion_is_n_phi_t_ln_2
   * - check extracts M1 as the Wilson device
     - 2
     - test_check.py::test_check_extracts_every_device_at_the_point_it_solves
   * - netlist read without the shared gate and bulk check
     - 3
     - test_netlist.py::test_netlist_group_off_its_shared_gate_or_bulk_refused
   * - runner ignores ngspice's exit status
     - 5
     - test_runner.py::test_spice_run_fails_and_removes_its_folder
   * - runner ignores error lines
     - 24
     - test_runner.py::test_error_line_fails_the_run
   * - runner without its bound
     - 2
     - test_runner.py::test_bench_run_fails
   * - ``predict.lookup`` takes a NaN or empty figure
     - 12
     - test_predictions.py::test_lookup_refuses_a_figure_that_is_not_a_number
   * - extract takes W or L not above 0
     - 10
     - test_refusals.py::test_cli_refuses_a_size_not_above_zero_before_any_run
   * - design file sizes not above 0 taken
     - 9
     - test_refusals.py::test_design_field_refused
   * - design file ``temp = "abc"`` taken
     - 2
     - test_refusals.py::test_design_field_refused
   * - ``netlist`` and the other commands skip the design file
     - 2
     - test_refusals.py::test_cli_netlist_refuses_a_garbled_design_file
   * - check judges the UICM figure only
     - 9
     - test_limits.py::test_check_limit_25_mv
   * - check extracts M1 at tt, 27 C at every point
     - 1
     - test_check.py::test_check_extracts_every_device_at_the_point_it_solves
   * - loop current counts the 1 nA load with the wrong sign
     - 2
     - test_predictions.py::test_loop_current_leaves_the_load_out
   * - vo bench guards the loop of the sink load only
     - 1
     - test_predictions.py::test_vo_bench_reports_the_starved_loop_of_either_load[source]


Mutations of the benches
------------------------

Each row is a one-line change to a bench or to the delvto read-back, made to a copy of commit e9d090a with tests/test_bench_figures.py added and run against that file alone. Before this file existed, each of them passed the whole test suite, and signoff could not see them because it takes the figure as printed.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - mutation
     - the test that catches it
   * - the vo bench's headroom_mv takes the greatest group instead of the least
     - test_bench_figures.py::test_vo_headroom_is_the_least_group_in_either_order
   * - the mob bench prints vo_shift_pct as a fraction, not in percent
     - test_bench_figures.py::test_mob_shift_in_percent_of_vo and ::test_mob_prints_the_shift_as_signoff_reads_it
   * - the delvto read-back computes the expected value instead of reading the device's own
     - test_bench_figures.py::test_read_back_sees_an_alter_that_missed_the_device
