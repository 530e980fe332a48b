==================================
Drylo design review of the plan
==================================

1. Design
=========

The plan of tia_ota and its flow was read for failures before the parts that it describes were built. Each
finding is kept here as one table row with its failing case, its severity, the fix or the reason for none, and the
test or run that covers it. A finding whose part is not built yet names the step of the order of work that will
cover it, and the pending list names it until then. Severity is serious where a signed-off block could be wrong,
moderate where a run could fail or mislead, and minor otherwise.

2. Findings of the first review
===============================

The first review read the requirements and the plan before any design work. Its findings and the fixes that the
plan now carries are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - No gm/ID table at ss −20 °C. A `sg13_lv_pmos` at L = 0.25 µm and gm/ID = 15 needs VSG = 0.545 V there,
       so a class-AB bias of two stacked VSG needs 1.09 V plus VDSsat, more than 1.08 V.
     - serious
     - Tables at ss and ff at −20 °C and 85 °C, VDD passed to the predictor, headroom constraints on every
       stack, a schematic saturation check at the cold 1.08 V corners and a hand headroom budget before sizing.
     - The tables exist at tt 27 °C and at ss and ff at −20 °C and 85 °C (tests/cases/gmid, made by
       `python -m drylo tables` on 2026-12-19). test_dr1_case_is_in_the_cold_table of
       tests/gmid/test_sweep.py reads the failing case back from them: VSG = 0.550 V at ss −20 °C and 0.456 V
       at ss 85 °C for L = 0.25 µm, gm/ID = 15 and \|VDS\| = 0.6 V. The hand budget of every stack at
       ss_1v08_m20c and fs_1v08_m20c is in the hand design of tia_ota (doc/tia_ota.rst, section 3), read from
       the tables by tests/test_tia_ota_hand.py. The PMOS class-AB stack fits with 10 mV to spare at
       ss_1v08_m20c. test_every_device_saturated_at_cold_low_supply of tests/test_tia_ota_schematic.py holds
       every device saturated at ss_1v08_m20c, fs_1v08_m20c and sf_1v08_m20c. The predictor computes the
       margin of every device that is not a diode and the CMFB window at each of the seven sizing corners, and
       the sizer holds each at 0 or above (headroom in tests/test_sizer.py, and the doc's section 10).
   * - DR2
     - The table grid ends inside the operating region of the floating class-AB devices (VSB up to 0.62 V, VDS
       below 0.1 V), and an off-grid error inside the objective stops the study on its first trial.
     - serious
     - Grid to \|VSB\| = 0.8 V and \|VDS\| from 0.05 V. An off-grid lookup makes the trial infeasible, with the
       axis and distance as the constraint value.
     - The tables hold \|VSB\| to 0.8 V and \|VDS\| from 0.05 V. test_floating_class_ab_bias_is_on_the_grid of
       tests/gmid/test_sweep.py interpolates the ss −20 °C NMOS table at VSB = 0.55 V and VDS = 70 mV, and gets a
       miss of 0.1 V at VSB = 0.9 V. tests/gmid/test_table.py holds the off-grid error and the miss that
       try_lookup and try_lookup_by return instead, for each axis in both directions.
       test_floating_nmos_at_vsb_055_is_scored of tests/test_tia_ota_predict.py predicts a record whose floating
       NMOS sits at VSB = 0.575 V. test_off_grid_trial_infeasible_and_study_goes_on of tests/test_sizer.py scores
       off-grid trials as infeasible, with the distance as their constraint, and the study runs to its count.
   * - DR3
     - Phase margin from a wrapped phase. Three poles at 180 kHz, 25 MHz and 40 MHz with A0 = 562 give
       pm_deg = 348.6 for a true margin of −11.4°.
     - serious
     - Continuous phase, a phase check at 10 Hz, a sweep to ten times the crossing, and a three-pole case that
       must print about −11° and fail the row.
     - The loopgain and cmfb decks take continuous phase, print the phase at 10 Hz, which the rows
       loopgain_phase_10hz and cmfb_phase_10hz of signoff/tia_ota.toml hold within 5°, and the sweep ratio,
       which loopgain_sweep and cmfb_sweep hold at 10 or more. The three-pole case prints pm_deg = −11.4° and
       fails the pm row in tests/benches/test_tia_ota_benches.py, which also plants a loop with −180° at 10 Hz
       and a sweep that ends short of ten times the crossing. The no_miller_cap fault of signoff/tia_ota.toml
       writes both Miller capacitor cards as comments and is caught by spec:pm on the schematic, −15.1° at
       ff_1v32_m20c (doc/tia_ota.rst, section 12.6).
   * - DR4
     - A device probe (`@m…[gm]`) in a row's deck voids every run on the extracted netlist, where devices are
       renumbered.
     - serious
     - No deck that a row names reads a device parameter. Pair gm and saturation margins come from a
       schematic-only deck.
     - The matched-cell benches print the pair's gm from the slope of the drain-current difference, not from a
       device probe, and run on the extracted cells in `signoff run signoff/cells.toml`. The tia_ota decks dc,
       loopgain and cmfb read no device parameter. benches/tia_ota/devices.sp does, and no row names it, so
       `signoff run` leaves it out ("not run, as no row uses them"). It runs with `signoff sim ... devices
       --schematic` in tests/test_tia_ota_schematic.py.
   * - DR5
     - No bench can break the CMFB loop, so cmfb_pm cannot be printed and a common-mode oscillation passes
       every binding row.
     - serious
     - The plan's H/(1 − H) measurement and the binding row cmfb_stable. That measurement is itself wrong
       (S1), and its replacement is given there.
     - See S1, V1, V2 and V7.
   * - DR6
     - A 10 % margin on a0_db asks for 60.5 dB and makes the study infeasible. The current split was not
       budgeted.
     - serious
     - Margins in each row's own unit (a0 + 0.5 dB, pm + 3°, gbw + 10 %, noise − 5 %, idd − 2 %), the current
       split recorded by hand, and the first-stage node capacitance in the second-pole model.
     - The current split of the hand design is recorded in doc/tia_ota.rst, section 4 (output stage 513 µA of
       0.931 mA at tt). The sizer's margins are in each row's own unit, and test_margin of tests/test_sizer.py
       puts a case just past and just inside each. The predictor solves the Miller stage with the first-stage
       node's capacitance on three nodes, held to its closed form by test_miller_stage_against_its_closed_form
       of tests/test_tia_ota_predict.py.
   * - DR7
     - CI cannot end within 60 minutes once three blocks land.
     - serious
     - A CI budget per configuration summing to 55 minutes, and the tia's per-code rows at tt and two extreme
       corners.
     - The cells configuration is timed in the README against its 5-minute budget. The other budgets are
       timed as their blocks land (steps 6, 8 and 9).
   * - DR8
     - The TIA fixture's loop gain is 1.8 at 1 MHz, so a bandwidth row of 1/(2π·Rf·Cf) is out of reach.
     - serious
     - The fixture is kept, the tia rows are derived from the loop, and the thd row is noted as hard.
     - benches/tia_ota/tia.sp runs the fixture as written. tests/benches/test_tia_bench.py holds its
       transimpedance to 2·Zp·a1/(1 + a1·k) and a cubic's HD3 to its closed form with the loop's k at 3 MHz
       (doc/tia_ota.rst, section 13.4). The thd row holds at every corner on the schematic, worst −53.71 dB at
       ss_1v08_m20c, where the output stage sets the limit (doc/tia_ota.rst, section 13.1). The rows of the
       programmable TIA come with step 9.
   * - DR9
     - Four rounds of a 17-corner sweep take about 24 minutes on 2 cores.
     - moderate
     - Rounds verify at 3 corners on the binding benches, the final record once at 17 corners, and the time per
       trial is measured.
     - The rounds simulate dc, loopgain and cmfb at tt, ss_1v08_85c and ss_1v08_m20c (drylo/optimize.py), and
       CI runs the sized record once at 17 corners in `signoff run signoff/tia_ota.toml`. The time per trial,
       the rounds and their simulations are given in the README, section 6. The sizing run takes longer than
       the 15 minutes of the budget (Z3).
   * - DR10
     - Six tables of 6468 rows and 15 columns take 6.4 MB to 9.7 MB as CSV.
     - moderate
     - gzip-compressed CSV and a budget of 6 MB per kit.
     - Ten tables of 25795 points and 12 columns, three significant digits, the grid in the header instead of
       four axis columns in every row: 5.75 MB (test_tables_fit_their_budget of tests/gmid/test_sweep.py).
   * - DR11
     - The agreement check needs bench figures and a drawn or planned box before step 3 had them.
     - moderate
     - The floorplanner comes with the sizer, and the agreement check and the swapped-tables fault with the
       benches.
     - The order of work. The matched cells already hold a floorplan from kit rules to the drawn box
       (tests/test_layout_cells.py, and the area rows of signoff/cells.rows.toml).
   * - DR12
     - Metal4 was both kept clear under MIM and used between groups.
     - moderate
     - Routing never runs under a MIM array.
     - Not built. Step 5 (full layout). The matched cells use Metal1 to Metal3 only.

3. Findings of the second review
================================

The second review read the plan and the specification again, with no simulation. Its two cases were each run
here on the shortest model that shows them. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The cmfb bench takes T = H/(1 − H) with H = V(OCM)/V(VCM). That equals A/(1 + A(β − 1)), not Aβ, and is
       exact only where β = 1 at every frequency. A forward path of DC gain 1000, GBW 100 MHz and a second pole
       at 40 MHz, with a sense pole at 40 MHz, has a true margin of −6.1° at 44.6 MHz. H/(1 − H) crosses at
       43.0 MHz and gives pm_deg = 356.1, so both cmfb rows pass an oscillating loop. The case holds.
       G/(1 − G) from the sense node is exact only while the error pair weighs VCM and the sense node
       equally. With a VCM path gain of 0.99 and a pole at 20 MHz it reports +71.1° for the same loop.
     - serious
     - The sense node becomes two block ports, CMS (the sense resistors' junction) and CMI (the error-pair
       gate), joined by a wire in every fixture. The cmfb bench breaks that wire with a Tian probe, with the
       fixture's input common mode held (V1), and adds a common-mode step check (V2). H/(1 − H) is not used.
     - Macro-model run of all three methods in tests/benches/test_cmfb_loop_formula.py (deck
       tests/cases/cmfb_loop/cmfb_loop.cir). benches/tia_ota/cmfb.sp breaks the CMS–CMI wire with a Tian
       probe, and tests/benches/test_tia_ota_benches.py runs it on the same macro-model, where it prints
       −6.1° within 0.01° of the closed form, and on the ideal sense divider. The step check (V2) is
       benches/tia_ota/cmfb_step.sp.
   * - S2
     - Power-up latch. With the inputs following the outputs from 0 V, the NMOS input pair is off, the PMOS
       loads hold the first-stage nodes high and both outputs stay at VSS. The CMFB can only lower the load
       current. Every bench starts from a solved operating point, so all rows pass.
     - serious
     - Each first-stage node gets a pull-down that works with the input pair off (V6), and a gating power-up
       transient bench runs the unity-gain fixture and the TIA fixture with its source open (V3 to V5).
     - tia_ota has a sink on each summing branch larger than the fixed part of its load, and a CMFB that
       steers no current while the outputs are low (doc/tia_ota.rst, section 6).
       test_startup_currents_keep_their_sign of tests/test_tia_ota_schematic.py checks both signs from the
       operating currents at every corner, and fails where the pull-down is removed. The rule over the node's
       whole range is V6. benches/tia_ota/powerup.sp and its binding row powerup run both fixtures from VSS and
       from VDD and with a late bias, and read 23.17 mV to 31.29 mV at the row's five corners, the block's own
       settled common-mode error (doc/tia_ota.rst, section 13.3). tests/benches/test_powerup_bench.py fails the
       row on a macro-model whose input pair closes a positive common-mode loop and latches at a rail.

4. Findings on the fixes of the second review
=============================================

The fixes of S1 and S2 change the plan, so they were given with the requirements and the plan to one reader who
tried to break them with worked cases. That reader ran a common-mode macro-model of the OTA in ngspice (first-stage
gain 30, output gm 12 mS, CMFB loop gain 676, sense network 25 kΩ with 0.4 pF) and reasoned the rest. The findings
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - In the unity-gain fixture the inputs follow the outputs, so a rise of the output common mode raises the
       pair current and closes a second, positive common-mode loop through the input pair (DC gain about 7 to
       33). The CMS–CMI probe then sees a right-half-plane pole. A stable model prints T(10 Hz) at −180° and
       fails the 10 Hz phase rule, and a latching model never reaches 0 dB and would print pm_deg = 180.
     - serious
     - The CMS–CMI probe runs with the fixture's feedback differential only, so the input common mode is held.
       A second figure, the common-mode return ratio at the fixture's two feedback wires with the CMFB closed,
       must stay below 0.5 in magnitude (0.037 in the stable model, 1.52 in the latching one). The macro-model
       cases gain this input-pair path, and the predictor's CMFB model gains its loop gain.
     - cmfb.sp holds the input common mode with differential feedback only, and prints cm_return, the largest
       common-mode return ratio over the sweep at the feedback wires of a second, unity-gain fixture. The row
       cm_return of signoff/tia_ota.toml holds it at 0.5 or less. tests/benches/test_tia_ota_benches.py reads
       0.025 and 1.504 on a healthy and a latching macro-model, each equal to its closed form. tia_ota prints
       0.23 to 0.32. The predictor's CMFB model comes with the sizer (step 4).
   * - V2
     - The step check passes the two usual ends of an unstable loop. A steady 275 mV limit cycle gives a
       step_ratio of 1 within round-off, and a runaway to the rail gives 0.0008. Gear integration with a
       2 ns step damped a −1.3° loop to a ratio of 0.00008.
     - serious
     - The step fails where the deviation over the last quarter exceeds 10 % of the step, or where the final
       common-mode change is not 10 mV ± 30 %. The window is at least 50 periods of the measured ugf, with
       method = trap and tmax at most 1/(20·ugf).
     - benches/tia_ota/cmfb_step.sp with the binding rows cmfb_step_ratio and cmfb_step_final, trapezoidal
       integration, tmax 1/(50·ugf) and a window of 50/ugf, the ratio read peak to peak over the last quarter.
       tests/benches/test_cmfb_step_bench.py: the −6.1° loop of S1 fails both rows, a rail-limited limit cycle
       fails the ratio row, and a runaway to the rail reads −600 mV and fails the final-change row. The
       schematic reads a ratio of 7.3e-8 at most and a final change of 9.68 mV to 9.83 mV (doc/tia_ota.rst,
       section 13.2).
   * - V3
     - In the TIA fixture with its 150 Ω source the input common mode stays at 0.982·VCM with both outputs at
       0 V, so that run cannot latch. The real case is the mixer off, where the inputs follow the outputs
       through 8 kΩ.
     - moderate
     - The TIA power-up run leaves the source resistance open.
     - The TIA fixture of benches/tia_ota/powerup.sp has no source resistors and keeps the 20 pF shunts.
       test_powerup_bench.py reads both fixtures and picks the greater peak in both orders.
   * - V4
     - A 20 mV limit on the common-mode error mixes accuracy with latch detection. A healthy design at
       ss_1v08_m20c could exceed it, and a reading at one instant can fall on a zero crossing of a limit cycle.
     - moderate
     - The power-up row holds the peak of \|V(OCM) − V(VCM)\| over the last 5 µs to 100 mV, which a latch
       (about 540 mV) exceeds and a healthy loop does not, and the differential output to 100 mV likewise.
     - The row powerup reads the greatest of twelve peaks over the last 5 µs, taken from the samples with a
       mask, so that a zero difference is a valid reading. test_powerup_bench.py holds cases of 99 mV and
       101 mV in common mode and in difference to their sides of the row.
   * - V5
     - Other stuck states. With inputs and outputs near VDD the tail's VDS rises and the pair may draw more
       than the loads can supply, so the outputs stay high. An ideal ramped IBIAS has no compliance and forces
       the bias on too early.
     - moderate
     - A matching high-side rule, a unity-gain run that starts at VDD, and one run in which IBIAS and VCM arrive
       20 µs after VDD.
     - The high-side rule of tia_ota: with inputs and outputs high, the whole error tail runs through the
       steered loads, which outweigh half the tail and the sink (doc/tia_ota.rst, section 6, checked at every
       corner by test_startup_currents_keep_their_sign). powerup.sp runs outputs clamped to VDD, and one run
       with IBIAS and VCM 20 µs after the ramp, with a reference sink that cannot pull IBIAS below VSS.
       test_powerup_bench.py fails a model latched at VDD in the high run only, and a model that starts only
       with its bias present in the late run only.
   * - V6
     - The net current into a first-stage node is zero at a latched equilibrium by definition. Evaluated there,
       the loads and tail sit at VDS near 0 V, off the table grid, so every trial would be infeasible.
     - moderate
     - The predictor requires a negative net current over the node's whole range from VDD − 0.05 V down to the
       operating point, so that no equilibrium lies between. A start-up device is allowed instead, with the
       power-up bench as its proof.
     - The predictor takes the net current into the summing branch at its operating voltage in both start-up
       states. Each stack's current is monotone in the node voltage, so that value bounds the net current over
       the node's whole range, and a stack below the grid's least \|VDS\| is scaled down linearly there.
       test_start_up_bound_holds_over_the_whole_range of tests/test_tia_ota_predict.py holds the bound to a sweep
       of 13 points on each side, and test_start_up_fails_without_the_pull_down breaks the rule with the sink cut
       to one unit. The schematic check test_startup_currents_keep_their_sign stays.
   * - V7
     - A fixture or block that forgets the CMS–CMI wire leaves the error-pair gate floating, and ngspice solves
       it at 0 V without an error. LVS passes where the template and the layout omit the wire together.
     - moderate
     - A unit test that every deck and netlist that instantiates tia_ota joins CMS and CMI, a test that the
       CMS net holds only the two sense resistors and their capacitors, and the two pins in every view.
     - tests/test_tia_ota_netlist.py finds every instance of tia_ota in the benches, netlists and test cases,
       and fails unless CMS and CMI are one net or joined by one 0 V probe. It also holds the CMS net of
       netlists/tia_ota.spice to the two sense resistors and the two lead capacitors, and the CMI net to the
       error-pair gate, and rejects planted decks that leave the wire open. The pins in the views are pending as
       drylo:build:symbol, drylo:build:lef and drylo:build:veriloga (step 8).
   * - V8
     - A project row for power-up might be read as waivable like a stretch row.
     - moderate
     - None needed in the specification. A project row of signoff/tia_ota.toml that is not marked stretch is
       binding in sign-off, and it is never listed with out_of_reach.
     - The project rows of signoff/tia_ota.toml (loopgain_phase_10hz, loopgain_sweep, cmfb_phase_10hz,
       cmfb_sweep, cm_return, tia_amplitude, cmfb_step_ratio, cmfb_step_final, powerup) are binding, and none
       carries out_of_reach.
   * - V9
     - cmfb_stable is binding at 17 corners and 30 samples, so a step transient on every run and a 60 µs
       power-up at every corner may exceed tia_ota's 20 minutes on 2 cores.
     - moderate
     - The power-up bench runs 10 µs after the ramp at tt and the four 1.08 V, −20 °C corners, with a coarse
       tmax. The step check runs at the corners only, not on mismatch samples.
     - The powerup row names its five corners with their reason, and no row with samples reads cmfb_step.
       `signoff run signoff/tia_ota.toml` with every bench and fault is timed in the README, section 9.

5. Findings of the table step
=============================

The checks of the gm/ID tables against direct runs of one device found one case that the plan did not foresee.
It is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The per-micron columns are taken on one 5 µm finger, but the model's current per micron depends on the
       finger width. At L = 0.5 µm, VGS = 0.6 V, VDS = 0.6 V and VSB = 0.2 V, a single 1 µm NMOS finger carries
       16 % less current than the table gives and a single 20 µm finger 28 % more (20 µm is past the model's
       stated range of 10 µm). Four 5 µm fingers scale exactly. At equal gm/ID, over \|VDS\| 0.1 V to 1.32 V,
       \|VSB\| 0 V to 0.8 V and gm/ID 5 to 20, a 1 µm finger's current density is 0.83 to 0.97 times the table's
       for NMOS and 0.92 to 1.12 times for PMOS, and its VGS is up to 36 mV higher (NMOS at ss −20 °C). A 0.3 µm
       finger spreads from 0.68 to 1.31 times. The predictor would size narrow units with the wrong current and
       too little headroom.
     - serious
     - In the re-sizing step: a correction of density and VGS per device, table corner, L and finger width of
       1 µm to 10 µm, the middle of each range of the study, written by `python -m drylo tables --fingers` to
       tests/cases/gmid/finger_correction.csv. The predictor and the sizer read every device through it, and
       the record's field check refuses a finger under 1 µm or over 10 µm.
     - test_corrected_lookup_matches_a_direct_sweep_of_the_finger of tests/gmid/test_tables_direct.py, a
       1.8 µm finger at L 0.4 µm at all ten tables within 1.00 % and 2.91 mV, and
       test_finger_past_the_model_range_is_refused. The node checks of a single 1 µm finger read plainly and
       through the correction stay listed misses with their figures (NMOS id −2.00 %, PMOS gds +7.15 % through
       the correction, against 2 %). tests/gmid/test_correction.py holds the lookup at and past 1 µm and 10 µm,
       unequal neighbours in both orders and the bad files. test_finger_width_error_at_equal_gm_id holds the
       plain table's error within 15 % and 30 mV. doc/gmid/fingers.md gives the ranges at all five corners.

6. Findings of the circuit step
===============================

The hand design of tia_ota and its benches found the cases listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - cmfb.sp and loopgain.sp took Ti = r/(1 − r) of the returned current r before combining it. A probe into
       a gate that draws no current gives r = 1 exactly, and ngspice stops on the division.
     - moderate
     - Both decks write T = (Tv·r + r − 1)/(Tv·(1 − r) + 2 − r), which has no division by zero.
     - test_cmfb_loop_whose_error_gate_draws_no_current of tests/benches/test_tia_ota_benches.py.
   * - C2
     - The output quiescent current per side runs from 170 µA at ss_1v08_m20c to 348 µA at ff_1v32_85c, a spread
       of 2.04. The output devices' drains sit at VDD/2 while their replicas are diodes.
     - moderate
     - None yet. Replicas biased at the output's drain voltage, or longer output devices, are left to the
       sizer's study. The supply current holds 1.198 mA at the worst corner.
     - test_output_quiescent_spread_below_prototype of tests/test_tia_ota_schematic.py, a listed miss (xfail).
   * - C3
     - The PMOS cascode of the summing branch runs 47 mV into triode at ff_1v32_85c, because its gate diode is
       strongly inverted while the window under the output PMOS gate shrinks to 0.38 V.
     - minor
     - None yet. a0 holds 58.7 dB there.
     - The devices deck prints the margin at every corner.
   * - C4
     - ngspice reaches the operating point of the cold corners only through its transient fallback, which
       signoff notes.
     - moderate
     - None yet. The figures are checked against the hand budget (doc/tia_ota.rst, section 3).
     - The note in every `signoff run signoff/tia_ota.toml`.
   * - C5
     - The specification's idd_ma = I(VDD) + I(IBIAS source) counts the reference twice in a block that draws its
       reference from VDD, as tia_ota does.
     - minor
     - The dc deck keeps the sum, which errs by 10 µA on the safe side.
     - benches/tia_ota/dc.sp and doc/tia_ota.rst, section 4.

7. Findings of the sizer step
=============================

The predictor, the floorplan and the sizer found the cases listed in the following table. Z1 to Z4 came from the
runs of this step. The change that Z4 asked for, a fourth verification corner, was read by one reviewer who had
only the requirements and the plan, and R1 to R7 are that reader's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A TPE study over the whole range of every variable (gm/ID 6 to 22, L 0.13 µm to 2 µm, currents and
       passives over a factor of 10) found no feasible trial in 1500. Of 150 random draws, the PMOS class-AB sink
       was short of headroom in 134, the error tail in 104 and the summing-branch sink in 103.
     - serious
     - The variables move in a window around the starting record's values, and the sampler takes the headroom
       as the sum of every short stack, each scaled to 100 mV, so that a trial with one short stack ranks ahead
       of one with many.
     - The sizing run of the README, section 6 (first feasible trial given there).
       test_sampled_headroom_sums_every_short_stack of tests/test_sizer.py.
   * - Z2
     - The predictor's first loop model, a list of real poles and the nulling zero, gave 175 MHz and 84° at tt
       for a record with Rz at seven times 1/gm2, which simulated at 225 MHz and 72°. A nulling zero below the
       crossing is not a separate pole and zero.
     - moderate
     - The Miller stage is solved on four nodes at each frequency, with the floating pair between the two output
       gates and the folding node's current division.
     - test_miller_stage_against_its_closed_form of tests/test_tia_ota_predict.py, and the agreement table of
       doc/tia_ota.rst, section 10.
   * - Z3
     - The sampler's time a trial grows with the study, from 0.18 s at the first trials to 0.7 s at the
       3000th, so that one study of 3000 trials takes about 21 minutes on 2 cores against 15 minutes for the
       whole sizing run.
     - moderate
     - In the re-sizing step: trials run in batches of two on two worker processes, and NSGA-II, whose time a
       trial does not grow with the study, was chosen by the comparison of samplers (README, section 6.2), with
       fewer trials in the rounds after the first. The sizing runs of section 6.3 still overrun 15 minutes.
     - The comparison and the sizing runs of the README, sections 6.2 and 6.3, and
       test_batch_of_two_repeats_and_differs_from_one of tests/test_sizer.py.
   * - Z4
     - The predicted phase margin is 5° to 18° high, and more so at a higher crossing. A record accepted by the
       three verification corners of the plan missed pm at ff_1v32_m20c (48.5°), fs_1v32_m20c (50.6°) and
       sf_1v32_m20c (53.7°) in the 17-corner run.
     - serious
     - ff_1v32_m20c, the corner of the highest crossing, is simulated with the three corners of the plan in
       every round, so the pm correction is measured where pm is least.
     - The 17-corner `signoff run` of the sized record (README, section 5). test_simulated_values_and_corrections
       of tests/test_sizer.py takes pm and idd at ff_1v32_m20c.
   * - R1
     - fs_1v32_m20c and sf_1v32_m20c are neither sizing nor verification corners, and a record whose crossing
       and output pole come from different device types could be worse there than at ff_1v32_m20c.
     - moderate
     - None in this step. The seven sizing corners are the plan's, and the 17-corner run lists any miss.
     - The 17-corner `signoff run` in CI.
   * - R2
     - The noise row and the power-up rule have no bench, so the rounds neither correct nor check them.
     - serious
     - The noise bench runs in every verification round with the dc, loopgain and cmfb benches, and the noise
       figure takes the ratio of simulated to predicted at its worst corner, as the others do. The power-up
       bench is not built and stays open in signoff/pending (drylo:build:benches:powerup).
     - test_simulated_values_and_corrections of tests/test_sizer.py reads the noise of four corners from
       signoff's values and takes its ratio at ss_1v08_85c. The sized record was not re-sized, so its sizing
       table has no simulated noise; the 17-corner run gives 14.01 nV/√Hz at ss_1v08_85c against 13.68 nV/√Hz
       predicted there (doc/tia_ota.rst, section 11).
   * - R3
     - One ratio is a poor model of a phase error that grows with the crossing. A ratio measured on a slow
       record and applied to a faster one is optimistic, and rounds can swing between a large safe record and a
       small failing one.
     - moderate
     - The phase margins take an excess pole in place of the ratio, fitted at the corner where the simulated
       margin is least, and each corner loses atan(crossing/pole) at its own crossing. The first candidate of the
       sizing run, 44.1° simulated against 62.5° predicted at ff_1v32_m20c, gave a pole at 865 MHz in place of
       a ratio of 0.705. The other figures keep the plan's ratio.
     - test_excess_pole_corrects_each_corner_at_its_own_crossing, test_margin_predicted_low_takes_no_excess_pole
       and test_simulated_values_and_corrections of tests/test_sizer.py, and the sizing run of the README,
       section 6.
   * - R4
     - A ratio of a signed or wrapped figure flips its sense: a negative simulated phase margin over a positive
       prediction.
     - moderate
     - A ratio at or below 0, or not finite, and a simulated margin outside 0° to 180°, end the command with
       one line. Headroom and start-up are not corrected.
     - test_negative_simulated_phase_margin_ends_with_one_line of tests/test_sizer.py.
   * - R5
     - The ratio is taken at the corner where the simulated figure is worst, not where the prediction is most
       optimistic, so a corner with a good figure and a large error does not set the correction.
     - minor
     - None. The plan's rule is kept, and ff_1v32_m20c is both the worst pm corner and the most optimistic one
       in every record seen.
     - The agreement table of doc/tia_ota.rst, section 10.
   * - R6
     - A correction that makes the next study infeasible ends the command with nothing written, and the earlier
       rounds' candidates stay only under build/.
     - moderate
     - None in this step. The closest trial is printed with its misses, and build/candidates/N keeps every
       earlier candidate with its simulations.
     - test_no_feasible_trial of tests/test_sizer.py.
   * - R7
     - A candidate kept with misses after the last round reads as a result.
     - moderate
     - Its sizing table lists the misses, and `drylo size` exits with an error that names them.
     - test_last_round_keeps_its_misses of tests/test_sizer.py.
   * - Z5
     - The sizer holds every predicted margin at 0 V or more, with no margin for the tables' error. The sized
       record's fixed load keeps a predicted 2 mV at ss_1v08_m20c and simulates at −2.6 mV, and its output NMOS
       replica reads 31 mV off the table at fs_1v08_m20c, 1 mV past the tolerance of the hand check.
     - moderate
     - In the re-sizing step: the sizer holds every stack 30 mV inside saturation, and the hand check reads
       each device through the finger-width correction, which puts the output NMOS replica 25 mV from its
       simulated gate voltage at fs_1v08_m20c. The committed record was not replaced (section 12, L4 and S2), so
       its fixed load still runs 2.6 mV into triode at ss_1v08_m20c.
     - test_headroom_margin, test_headroom_worst_is_the_item_furthest_inside_its_margin and
       test_tia_ota_margins of tests/test_sizer.py, and test_gate_voltages_by_table[fs_1v08_m20c] of
       tests/test_tia_ota_hand.py, which now passes. test_every_device_saturated_at_cold_low_supply[ss_1v08_m20c]
       of tests/test_tia_ota_schematic.py stays a listed miss (xfail) with the committed record.
   * - Z6
     - The sized record gives the study's output-current variable, 165.5 µA, as its intended output current.
       Its class-AB loop settles at 221 µA by the predictor and 223 µA simulated, because the replicas are
       sized at the tt density of the output devices' gm/ID, not at their drain voltage.
     - minor
     - In the re-sizing step: the sizer writes the output current that the chosen record's class-AB loop
       settles at, at tt and 1.2 V (variables.finish). The committed record was not replaced, so it still gives
       the study's variable.
     - test_finish_writes_the_current_that_the_class_ab_loop_settles_at of tests/test_tia_ota_predict.py.
       test_record_currents_at_tt[output] of tests/test_tia_ota_schematic.py stays a listed miss (xfail) with
       the committed record.

8. Findings of the remaining-bench step
=======================================

The noise, psrr, offset and swing benches, their hand checks, the second estimates and the faults of this step
found the cases listed in the following table. L3 is the finding of the plan's third review that this step
covers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L3
     - Dividing the input pair's W by 4 turns its 4.54 µm finger into 1.135 µm, which the field check refuses,
       so the quartered-pair fault would stop before any noise bench runs.
     - serious
     - The fault divides the unit count by 4, 12 units a side to 3, and keeps the finger.
     - test_quartered_pair_passes_the_field_check_and_reaches_the_noise_bench and
       test_quartered_finger_is_refused_before_any_bench of tests/test_tia_ota_faults.py. The fault entry
       quartered_input_pair of signoff/tia_ota.toml is caught by spec:noise on the schematic, 22.95 nV/√Hz at
       ss_1v08_85c.
   * - B1
     - A template that drops both Miller capacitor cards never reaches a bench: `drylo netlist` refuses the
       record's miller capacitor as not placed, so a fault written that way cannot fail spec:pm.
     - moderate
     - Two entries. no_miller_cap writes both cards as comments, so every role renders and the loop runs
       uncompensated. no_miller_cap_unplaced drops the cards and is caught by the netlister's own message.
     - The faults of signoff/tia_ota.toml. no_miller_cap is caught by spec:pm on the schematic, −15.1° at
       ff_1v32_m20c, and no_miller_cap_unplaced by `make netlist`.
       test_commented_miller_cards_render_and_leave_no_capacitor and
       test_dropped_miller_cards_are_refused_by_the_netlister of tests/test_tia_ota_faults.py.
   * - B2
     - The nominal circuit is balanced, so psrr_vdd and psrr_vss at the 17 corners read a rounding residue of
       220 dB to 269 dB and cannot fail on the schematic. The rejection of VSS on mismatch samples has no row,
       and its least of 300 samples is 56.4 dB.
     - moderate
     - None to the locked rows. The deck floors the residue at 1e-15 V/V so that a zero does not stop the run,
       and the design document says what each row holds. psrr_vdd_mismatch holds VDD on the 30 samples. In the
       repairs after the fourth review: psrr_vss_mismatch, the project's own stretch row, holds VSS on the 30
       samples, and `make mc` prints it over 300 beside psrr_vdd_mismatch.
     - doc/tia_ota.rst, section 12.2. test_balanced_supply_coupling_reads_the_floor of
       tests/benches/test_tia_ota_row_benches.py reads the floor. test_rows_of_the_tia_ota_configuration of
       tests/test_montecarlo.py, the row in every `signoff run`, and the samples of `make mc` (doc/tia_ota.rst,
       section 12.5): worst 60.5 dB of 30 and 56.4 dB of 300, at samples 13 and 150.
   * - B3
     - The swing figures are read where the DC transimpedance has fallen 10 %. With the TIA's DC loop gain of
       about 20, one output held at its rail only halves the loop gain and costs about 5 %, so a clipping macro-model
       with one output pinned reads its figures only once the second output limits too. A soft limit on one output
       goes unseen.
     - minor
     - None. The 10 % rule is the specification's. The design document says that both distances are read at
       the first point of 10 % compression and do not tell which rail compresses first.
     - The swing cases of tests/benches/test_tia_ota_row_benches.py, which read the second output 3 mV to 5 mV
       inside its clip level (doc/tia_ota.rst, section 12.7).
   * - B4
     - A DUT with no gain from the input and no output noise prints vn_1mhz_nv = 0 in the noise deck, which
       meets the noise row.
     - minor
     - In the repairs after the fourth review: noise.sp prints the gain from its source to the differential
       output at 1 MHz, and the project's binding row noise_gain holds it within 0.95 to 1.05. The sized
       record reads 0.99909 to 0.99971 at the 17 corners.
     - test_dut_with_no_gain_meets_the_noise_row_and_fails_the_gain_row and
       test_noise_gain_near_each_edge_lands_on_its_side of tests/benches/test_tia_ota_row_benches.py, on
       supply_load.cir and on four cases 0.001 inside and past each edge, and the row in every `signoff run`.
   * - B5
     - The offset derived from the kit's mismatch parameters for the pair, the fixed and steered loads and the
       branch sinks is 1.510 mV against 1.732 mV over 300 samples, 13 % low. With the kit's dW and dL on each
       instance it is 1.657 mV. The kit draws dW and dL once for an instance, whatever its m, so on the
       schematic they do not shrink with the unit count, while a drawn row of m units averages them.
     - minor
     - None. The comparison holds within its 30 %. The dW and dL figure is printed for reference.
     - test_derived_offset_agrees of tests/test_tia_ota_crosscheck.py, and doc/tia_ota.rst, section 14.
   * - B6
     - The tests' ngspice runner fails any log line with "failed", so ngspice's warning "Dynamic gmin stepping
       failed" fails a run that then converged by source stepping. A hard-clipping macro-model tripped it.
     - minor
     - None. The clipping model opens its window only once the supply spans it, so its operating point
       converges by gmin stepping. signoff's own runs are not affected.
     - tests/cases/tia_ota_macro/clipping_amplifier.cir, and the runner of tests/benches/conftest.py.
   * - B7
     - drylo/cellbench.py read a mismatch parameter with a pattern that would take a garbled value such as 3.9m
       as 3.9, and the second estimates first carried a reader of their own for the same library.
     - minor
     - One strict reader, mismatch_parameters of drylo/kits/ihp_sg13g2.py, serves cellbench and the second
       estimates. It refuses a value that is not a plain number. signoff/cells.rows.toml is written unchanged.
     - test_bad_mismatch_library of tests/test_tia_ota_crosscheck.py, and the cells' sign-off in CI.

9. Findings of the distortion, step and power-up step
=====================================================

The tia, cmfb_step and powerup benches, their hand checks and the prediction agreement check of this step found
the cases listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The thd row reads THD at whatever level the run reaches. A tia deck whose amplitude is never set runs the
       sine at its default 1 µA, about 28 mVppd, where every block passes.
     - moderate
     - A binding project row, tia_amplitude, holds the fundamental's level vout_vppd to 1.37 V to 1.43 V.
     - test_deck_without_its_amplitude_fails_the_level_row and
       test_output_level_near_its_limit_lands_on_its_side of tests/benches/test_tia_bench.py. The schematic
       reads 1.4004 V to 1.4037 V.
   * - P2
     - At the plan's largest step of 1/(20·ugf), the step ratio of a lightly damped loop reads 3.7 % to 4.6 %
       high, and Gear integration reads 0.083 for a ratio of 0.090.
     - minor
     - The step deck takes 1/(50·ugf) with the trapezoidal rule.
     - The two ratio cases near 0.1 of tests/benches/test_cmfb_step_bench.py, within 2 % of the analytic step
       response.
   * - P3
     - A step ratio read as the largest \|V(OCM)(t) − V(OCM)(end)\| over the last quarter depends on where in a ring
       the window ends.
     - minor
     - The ratio is read peak to peak over the last quarter, which bounds that figure from above.
     - The same ratio cases, and the limit-cycle case.
   * - P4
     - The power-up clamps hold each output with 1 S, against which the block drives 13 mA to 23 mA. At release
       the outputs sit about 13 mV above VSS and 23 mV below VDD, and the loops have wound up, which is a harder
       start than a free ramp. One macro-model version latched from the wind-up alone.
     - moderate
     - None in this step. The clamp is how the bench sets a rail start. The block starts from it at every corner
       of the row.
     - doc/tia_ota.rst, sections 13.3 and 16.
   * - P5
     - The macro-models show that the bench catches a latch, but the block latches at no corner, so nothing yet
       showed it on transistors.
     - moderate
     - The fault weak_pull_down keeps 1 of the 8 sink units a side, so that the sink no longer outweighs the
       fixed load with the pair off. From VSS both fixtures then stay at the rail, 600.0 mV at tt and 540 mV at
       the four 1.08 V corners of the row in the fault run of commit 3933352, while the run from VDD starts.
       The dc bench's operating point also settles in the latched state with this patch, with V(OCM) below
       1 µV at tt and ss_1v08_m20c in `signoff sim signoff/tia_ota.toml dc powerup --schematic` on the
       netlist with the sink at one unit a side on 2026-12-20, so the fault is not one that only a power-up sees.
     - test_weak_pull_down_latches_from_vss_and_fails_the_powerup_row of tests/test_tia_ota_faults.py, and the
       fault weak_pull_down of signoff/tia_ota.toml, which spec:powerup catches.
   * - P6
     - The tests' runner failed a run whose transient listed a macro-model node named error with its voltage.
     - minor
     - The runner takes a line of one name and one number for a node listing, not a fault.
     - tests/benches/test_runner.py.
   * - P7
     - The swapped-tables patch never reaches the agreement lines, because the predictor refuses a table under
       the other device's name, so `make check-prediction` fails before comparing.
     - minor
     - A second fault, swapped_tables_relabelled, swaps the tables and labels each with the device it stands
       for, so the predictor takes them and `make check-prediction` fails on its lines: gm, GBW and noise read
       0.697, 0.242 and 1.486 of the measured figures.
     - test_swapped_tables_fail_make_check_prediction, test_relabelled_swapped_tables_fail_on_the_agreement_lines
       and test_swapped_tables_under_the_right_labels_break_the_agreement of tests/test_agreement.py, and the
       faults swapped_tables and swapped_tables_relabelled of signoff/tia_ota.toml.
   * - P8
     - Until the tia_ota layout is drawn, the agreement check's area line can compare only rows that the
       floorplan plans with the generators' own geometry, so it agrees exactly and does not see routing.
     - moderate
     - drylo:proof:agreement stays in signoff/pending until the whole box is drawn (step 7).
     - `make check-prediction`, whose report names the undrawn box.

10. Findings of the layout generator step
=========================================

The generators of this step, their cells and the dense floorplan found the cases listed in the following table.
The cases F1 to F8 come from one review of the floorplan's plan, which had only the requirements, the plan and the
printed floorplan, and worked each case in numbers. The cases G1 to G9 came up while the generators were drawn and
signed off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the MIM band centred on the box, its edges moved with every tier's height. A tier 2.74 µm lower put
       the band over one more channel, whose 7 nets each took a lane, so a smaller device could give a larger box.
     - serious
     - The band stands on the bottom of one tier (MIM_TIER), or lower where the tiers end below its top. The
       floorplan prints the band's height and its place against the tiers. The lanes still follow the tier edges
       under the band, so the box is not monotone in every size by construction.
     - test_box_grows_with_width_and_resistor_length, test_box_monotone_in_m and
       test_report_prints_each_tier_and_the_band of tests/test_floorplan.py.
   * - F2
     - A net that reaches a block from a Metal4 lane, or from a tier not next to it, had no horizontal track to
       the block: CMS from the sense pair to the error pair, the floating NMOS gate bias and TAIL.
     - serious
     - Each channel also takes a track for every net that reaches the tier above from a tier not next to it.
       The box of the sized record grew by 6.5 µm of height, and a new order of the tiers took back 1.9 µm of it.
     - The channel counts of the skeleton in drylo/layout/floorplan.py, printed by `python -m drylo floorplan`.
   * - F3
     - The share print did not show what holds the box: the sense tier stands 11.3 µm higher than its other
       blocks, and the lanes, not the tiers, set the width.
     - moderate
     - The print gives each tier's height, width, the area beside it, the channel above it with its tracks and
       its tallest block, and the band's size and place.
     - test_report_prints_each_tier_and_the_band of tests/test_floorplan.py, and doc/tia_ota.rst, section 9.2.
   * - F4
     - Shared rows off the centre line make the A and B wires unequal: GPB runs about 24.5 µm further than GPA,
       about 2.5 % of the output NMOS gate's capacitance on GNA.
     - moderate
     - None in this step, which draws no routing. The router of the full layout (step 7) must match each A and
       B pair's length or centre the rows that meet the sided tier.
     - Not yet covered. The extracted benches of step 8 will see it.
   * - F5
     - The Miller and sense-lead arrays stood 0.6 µm apart, below TM1.b where a TopMetal1 strap runs along an
       array's edge.
     - moderate
     - The arrays stand TM1.b (1.64 µm) apart.
     - mim_gap of drylo/layout/floorplan.py. No cell holds two arrays at that spacing yet.
   * - F6
     - The CMFB error pair and its load are matched, yet are drawn as unmatched multi-finger devices.
     - minor
     - None in this step. The template does not name their sides A and B, which the matched rows need. Their
       mismatch is in the offset of the output common mode, which no row measures.
     - Not covered.
   * - F7
     - The MIM arrays couple to the rows under them.
     - minor
     - None needed: about 0.5 fF or less against 1.29 pF a side, by the review's estimate.
     - Not covered.
   * - F8
     - The print rounded positions to 10 nm on a 5 nm grid, and a finger under 1 µm is planned at 1 µm while
       units.py refuses it.
     - minor
     - The block print gives three decimals. A record with such a finger is still planned, so that a sizing
       trial is not stopped; the finger-width correction of the sizer (step 6, re-sizing) is to keep fingers at
       1 µm or more.
     - test_units.py refuses a 990 nm finger. The sizer's side is not covered yet.
   * - G1
     - The cmim PCell at its least side of 1.14 µm draws a top plate 1.26 µm wide, below TM1.a.
     - moderate
     - caps.py refuses a unit side under 2.4 µm, the least whose top plate meets TM1.a.
     - The field cases side_at_kit_minimum and side_below_drawable_minimum of tests/test_caps.py.
   * - G2
     - In the Miller pair, side A's straps take two outer channels and the spine, and B's one, so PA couples
       10.8 fF to MB against 5.1 fF from PB to MA, about 0.4 % to 0.8 % of C between the two halves.
     - moderate
     - None in this step. The testbench measures each side's own plates and cannot see it.
     - Not covered. The extracted benches of the full block will see it.
   * - G3
     - The sense-lead capacitor split into four units of 5.15 µm measured 2.33 % above the formula, past the
       value row's 2 %, because the unit edges add more than the formula's perimeter term holds.
     - moderate
     - A capacitor under 20 µm a side is split into two units.
     - capacitor_cell of drylo/layout/floorplan.py. The sense-lead pair is not a signed-off cell.
   * - G4
     - Short, wide rppd segments measure above the formula after extraction, because the extraction adds contact
       and wire resistance: 6.09 % for three segments of 2.005 µm by 1.5 µm.
     - moderate
     - None needed for the record's resistors: the sense pair reads 0.33 % and the nulling pair 0.12 %.
     - The value row of sense_pair in signoff/cells.toml.
   * - G5
     - A tier whose sources joined on one 260 nm Metal2 track missed the 0.5 % ratio row with 0.77 % to 1.02 %.
     - serious
     - The sources join on a wide Metal2 band over the diffusion, with via stacks into the ring.
     - The ratio row of tier_n in signoff/cells.toml.
   * - G6
     - The ratio rows of the capacitor and resistor pairs run with no mismatch, so they see the layout's own
       asymmetry and say nothing about matching.
     - minor
     - None in this step.
     - Not covered.
   * - G7
     - The rppd PCell centres a text label on its body off the 5 nm grid.
     - minor
     - None needed: a label draws no shape, and the Canvas of draw.py refuses any coordinate off the grid that a
       generator draws.
     - The grid test of tests/test_layout_cells.py reads the matched cells only, so no test reads the PCell's
       label.
   * - G8
     - A pair row on one diffusion with one-finger units ends in drain columns, so both dummies sit on DA. That
       loads DA with a little capacitance and DB with none, which unbalances the drains at high frequency.
     - minor
     - A row takes two-finger units where its count allows, whose end columns are the source: the input pair
       (6 units a side) and the sink do. The output rows (30 and 10 a side) still take one-finger units.
     - test_cells_are_the_records_blocks of tests/test_floorplan.py holds input_pair_rows at two fingers a
       unit. The output rows are not covered.
   * - G9
     - A mirror row of one-finger units on one diffusion can't keep mirror.sequence's order, which would put IN
       and OUT on one drain column.
     - minor
     - fingers.py takes a mirror-symmetric order of its own, common-centroid, with the dummies on IN.
     - The common-centroid and drain tests of tests/test_finger_rows.py, and the ratio row of
       load_steered_rows in signoff/cells.toml.

11. Findings of the package-split review
========================================

The plan's changes for one package per topology with its floorplan data, the tier-order search, the views and
the datasheet, and a demo that runs the main job were read by one reviewer who had only the requirements and the
plan. Its five findings are listed in the following table. W2 and W5 are covered in this step. W1 and W4 belong to
the views and the datasheet (step 9), and W3 to the demo.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Views built from a signoff run could not pass the rebuilt check in CI: a fresh clone has no run, and a
       view that names the commit of its run never equals one rebuilt at a later commit.
     - serious
     - `make views` reads only committed inputs, the record and a committed copy of the named runs' values.
     - Not yet covered. The views are step 9, and drylo:build:symbol, :lef, :veriloga and :datasheet stand in
       signoff/pending.
   * - W2
     - INP and INN at the input pair, VCM and CMI at the error pair and CMS at the sense pair lie under the MIM
       band, each inside one tier, so the plan gave them neither a lane nor a channel track, and a pin there is
       covered by Metal5 and TopMetal1.
     - serious
     - The floorplan plans a way from every signal port to the left or right edge of the box. It runs through
       the port's tier where no block of that tier stands between the pin and the edge, and else on a track of
       its own in the channel above the tier. Where a pin lies beside the band, the edge stands one track pitch
       beyond the band's lanes. A port that no tier block holds is refused. The sized record's CMS takes one
       channel track, and the others leave through their tiers.
     - test_every_port_of_the_sized_record_has_an_edge_clear_of_the_band,
       test_the_reviews_ports_under_the_band_have_ways, test_every_port_of_the_stand_in_has_an_edge,
       test_stand_in_port_with_no_way_out_is_refused_in_one_line, test_port_between_two_blocks_takes_a_channel_track
       and the two side tests of tests/test_floorplan.py. The LEF test of step 9 is to hold each drawn pin at the
       edge with nothing above it, and no drawn pin exists yet.
   * - W3
     - The demo could not write a full datasheet in 10 minutes, and the sizer's defaults would overwrite the
       committed record and the LVS schematic.
     - serious
     - The demo writes only under build/demo/, with a tt datasheet whose columns it did not run read "not run".
       In the repairs after the fourth review `make demo` sizes from designs/tia_ota_demo.json into
       build/demo/, writes its netlist there, simulates its binding rows at tt and prints them beside their
       predictions, then signs off the cells. The datasheet is step 9.
     - test_demo_writes_only_under_its_folder and test_demo_refuses_the_folder_of_the_committed_record of
       tests/test_demo.py, which hold the committed record and netlist to their bytes. The datasheet form is not
       yet covered.
   * - W4
     - Once the layout exists, one named run cannot give both the schematic and the extracted column of the
       datasheet, and a bench changed between two runs would show in one column only.
     - serious
     - `make datasheet` takes two named runs and refuses them unless both are of the same record and netlist.
     - Not yet covered. The datasheet is step 9.
   * - W5
     - drylo/layout/floorplan.py keyed the band's arrays, the input pair's own ring and the wire nets by
       tia_ota's names, so a single-ended block with no sense lead stopped on its first trial.
     - serious
     - tia_ota is the package drylo/topologies/tia_ota/, whose plan.py holds the floorplan data: the tiers, the
       band's tier and arrays (possibly none), the roles with a ring of their own, the wire groups with their
       nets and port sides, the ports, the supplies and the template's instances. The layout takes them as
       plain values and imports no topology.
     - test_single_ended_stand_in_is_planned, test_stand_in_data_that_cannot_be_planned_fails_in_one_line and
       test_layout_names_no_role_or_net_of_tia_ota of tests/test_floorplan.py, which leaves out VDD and VSS,
       the supplies of every block and the port names of the signed-off cells. tests/test_imports.py holds the
       layout and the netlister free of topology imports, and finds no deferred drylo import in the topology
       package, the layout or the netlister but pcells.py, which also runs as KLayout's script.
       tests/test_prints.py holds the floorplan and predict prints and both netlists to committed cases.

12. Findings of the re-sizing step
==================================

The finger-width correction, the 30 mV headroom margin, the repair of the starting record and the comparison of
samplers found the cases listed in the following table. L4 is the finding of the plan's review of the
dense-layout, finger-width and sizer-time changes that this step covers. The changes of this step follow the
plan's sections 3.1, 3.3 and 5 and were not sent for review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L4
     - The 15-minute budget did not cover the first round: about 190 s a study against first feasible trials at
       1119 to 1789, and the 30 mV margin makes the starting record infeasible.
     - moderate
     - The start is brought inside every margin before round 1, a study with no feasible trial polishes its
       closest trial every 250 trials, trials run in batches of two on two worker processes, and rounds after
       the first start from the best trials of the one before. The samplers were measured side by side (README,
       section 6.2). Not met: the repair leaves the hand record 0.25 (scaled) outside, held by the PMOS cascode
       at ff_1v32_85c and the floating NMOS at ss_1v08_m20c, and no sampler reached a feasible trial in a round
       of about 190 s.
     - test_short_start_is_brought_inside, test_repair_gives_the_same_start_on_one_and_two_workers,
       test_repair_stops_at_its_count_and_says_so, test_study_with_no_feasible_trial_polishes_its_closest,
       test_each_sampler_sizes_the_stand_in_and_repeats and test_batch_of_two_repeats_and_differs_from_one of
       tests/test_sizer.py, and the sizing runs of README, section 6.3.
   * - S1
     - ngspice refused the finger study's `save` of 3267 vectors with "save: too many args", went on, and
       wrote columns that held no operating point, so the study found no gm/ID in any cell. The runner read the
       log for "error" only.
     - moderate
     - One `save` line a device, and the runner takes "too many args" as an error too.
     - test_refused_control_command_is_an_error of tests/gmid/test_sweep.py.
   * - S2
     - The PMOS cascode of the summing branch at ff_1v32_85c cannot keep 30 mV while the loads keep theirs at
       the 1.08 V corners: its drain-source voltage is the output PMOS's VSG less the cascode bias diode's and
       the cascode's difference, and the output PMOS's VSG is least there. In the closest trials of every
       study it holds 20 mV to 27 mV, and the windows hold the cascode's gm/ID at or above 11.3 and the bias
       diode's at or above 4. In other runs the PMOS class-AB sink at fs_1v08_m20c and the floating NMOS at
       ss_1v08_m20c hold the closest trials 0.75 mV to 4 mV short in the same way (README, section 6.3).
     - serious
     - None in this step. The hand record ran this cascode 47 mV into triode at ff_1v32_85c (doc/tia_ota.rst,
       section 16). A bias that tracks the output PMOS's VSG is an architecture change and is reviewed first.
     - The closest trials of the sizing runs of README, section 6.3.
   * - S3
     - A round's best trials carried into the next round where no trial of the first was feasible made the
       next round worse: least violation 0.186 against 0.152 for TPE and 0.225 against 0.105 for NSGA-II.
     - minor
     - None. `--warm` carries feasible trials by area first; a round with none carries its closest.
     - The comparison of README, section 6.2.
   * - S4
     - GPSampler takes 38 trials in about 140 s on two cores with 40 variables and needs torch, which the PyPI
       wheel brings with its CUDA libraries.
     - minor
     - Not chosen. torch is installed only in the comparison's own venv (`make compare-samplers`).
     - The comparison of README, section 6.2, and test_gp_sampler_without_torch_fails_in_one_line.
   * - S5
     - The correction's middle leaves ±21 % in density and ±17 mV in VGS for a 1 µm PMOS finger at L = 0.13 µm
       and ff 85 °C over the study's biases.
     - moderate
     - None. The file keeps each cell's range, and the headroom margin of 30 mV covers the VGS part.
     - tests/cases/gmid/finger_correction.csv, columns density_low to vgs_high_mv.
