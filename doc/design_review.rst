Design review
=============

The plan was reviewed before any circuit existed, by reading and hand arithmetic only, so the numbers in the first column are estimates. Each fix below is in the plan and in the first cut of the circuit. The last column says which bench or row covers the case, and whether that bench exists now.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 40 to 125 mA step starts in DCM, where the duty is 0.13 to 0.16 below the CCM duty at 125 mA. With a 200 kHz crossover the linear loop sags about 100 mV against 60 mV.
     - high
     - droop adds charge to vc on a fast undershoot against a slow copy of fb, until vc has made the jump.
     - step_deviation and step_recovery (load_step bench, exists) at every corner; the model's step figure (later).
   * - 2
     - Type-III zeros at the 107 kHz resonance leave 41 deg of phase margin at tt and 27 deg at fast_cold, where both passives are 10% low and the zeros move 23% up.
     - high
     - Zeros near 0.55 of the resonance, poles near 1 and 2 MHz, top resistor near 250 kOhm, the model fed with ota_fc's measured Gm and output resistance.
     - loop_phase_margin (model bench) at every corner, with ota_fc's gain and output resistance measured in the same run.
   * - 3
     - At 10 mA the DCM loop crosses near 20 kHz, below the zeros, with about 25 deg of margin.
     - medium
     - The model reports the margin at 10, 40, 100 and 125 mA; the first zero may be split off for the DCM loop.
     - The model bench prints the margin at each of the four loads, and its worst is loop_phase_margin; light_load settle check.
   * - 4
     - NMOS-input comparators see vc between 0.55 and 0.9 V, below their common-mode floor, so pwm_comp starves at light load.
     - high
     - Every OTA has a PMOS input pair, which also matches the PMOS reference.
     - pwm_comp bench at 0.55 and 0.9 V, slow_cold (exists).
   * - 5
     - The clock sets pwm_latch while pwm_comp still holds reset (a 0.3 to 2 ns race), and the same clock turns the NMOS on with no current in DCM, giving 12 to 24 mA of reverse current.
     - high
     - pwm_latch is set on the clock's falling edge with its reset blanked for 12 ns. zc_latch is reset by the sensed PMOS turn-on, so the NMOS only follows a PMOS pulse.
     - reverse_current (light_load bench, exists) at every corner; min_on_ns in the pwm_comp bench (exists).
   * - 6
     - The zcd sits tripped while sw is at VIN and needs about 3.5 ns to recover, longer than the 1 ns dead time at fast, so a stale trip turns the NMOS off at once and efficiency at fast_cold falls to about 63%.
     - high
     - The zcd is always biased, and its set of zc_latch is blanked for 12 ns after NMOS turn-on.
     - efficiency (convert bench, exists) at fast_cold.
   * - 7
     - A plain pair with about 40 dB of gain needs 8 to 30 mV of overdrive, which a 0.17 mV/ns sense ramp gives only after 50 ns, so the reverse peak reaches about 57 mA at fast_cold. A trip set in volts moves with the NMOS on-resistance.
     - high
     - Inputs level-shifted, trip from a bias current through a scaled replica of the power NMOS, a gain stage at the inverter threshold, and a 30 ns budget from zero crossing to NMOS off.
     - zcd bench with a ramp input at fast_cold and slow_hot (exists); reverse_current.
   * - 8
     - With no DC feedback around the integrator at the start, vc rails and the inductor sees a DC short, and a failed operating point silently turns into a transient one. Before the reference is up nothing holds the switches off.
     - high
     - por holds both switches off until bias_ok and the clock are present. Converter benches start with uic at an averaged operating point, fail on an operating-point fallback and check settling before they measure.
     - startup bench (exists); the settle figures printed by each converter bench.
   * - 9
     - A 4-step trim spans 1.35:1 where the corners need 1.49:1, leaving fast_cold 2% from the frequency limit.
     - medium
     - 3-bit trim of the integrator capacitor, 4.0 MHz at code 4, found at 27 C and 3.3 V from one run at code 4, the geometric step and one neighbour.
     - switching_frequency (convert bench, exists) at every corner.
   * - 10
     - gm R of a beta multiplier moves with inversion level, so matching the integrator pair to the reference copies the drift instead of cancelling it (290 to 460 ppm/C at moderate inversion).
     - medium
     - Reference and integrator pair in strong inversion (inversion coefficient 30 to 100). The 150 ppm/C stretch waits until the binding rows stand.
     - gm_drift (bench exists) at tt, slow_hot and fast_cold; on the extracted core later.
   * - 11
     - About 28 converter runs at 3 to 8.5 minutes each leave CI with no margin.
     - medium
     - Every converter run starts at its averaged operating point; convert and light_load simulate 12 us and load_step 25 us.
     - CPU times in the README; run times in the signoff logs.
   * - 12
     - The hv devices are rated 3.3 V VDS. At 3.6 V the off PMOS sees 4.3 to 4.45 V during dead time, and a DCM turn-off rings sw into the PMOS body diode.
     - medium
     - convert and light_load print the largest VDS, VGS and VGD of the power devices and their final drivers.
     - Stress figures of convert and light_load at every corner; the datasheet's absolute ratings.

Cases worked that held: the maximum duty at slow_hot, 3.0 V and 125 mA (vc near 1.0 V, inside the ramp), the minimum on-time at fast_cold, 3.6 V and 10 mA (25 to 26 ns needed), efficiency (about 84% at slow_hot), controller current, Vout accuracy with divider legs of 460 um2 or more, and the capacitor area.

Second reading
--------------

A second reading of the plan, also without simulation, raised four more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - After a release from 125 to 40 mA, Vout falls back at up to 18 mV/us while still above 1.2 V. fb then lies below its own slow copy by more than the step, so droop trips and pushes vc towards the CCM duty, possibly as a limit cycle.
     - high
     - droop adds charge only while the divided fb is also below vref.
     - The droop_release row (droop_trip bench, exists) holds the current into vc to 0.1 uA while fb falls back towards 1.2 V from above, at every corner. The 125 to 40 mA release run (make release) peaked above 1.224 V at slow_hot and is listed in signoff/pending (release_run).
   * - 14
     - With vref static at power-up, the error OTA drives vc above the ramp while por holds the switches off, so after release the PMOS stays on and the inductor current reaches 2 A.
     - high
     - vc is held low while por_n is low (about 50 mV in the compensator's own run), and the host must ramp vref from 0 V after por releases, as the README's port table says. Soft start is later work.
     - make powerup, outside CI (README). The order in which the host brings up vref was changed in the third cut (below).
   * - 15
     - droop's own ota_dp offset adds directly to its fixed step of at most 12 mV, so about 1 die in 160 trips in steady state if its sigma is 4 mV.
     - medium
     - droop's input offset is budgeted at a sigma of 1.5 mV or less, with the step centred between ripple and 12 mV, and the trip point is checked over mismatch samples.
     - droop_trip bench. At first over 29 mismatch samples the trip point spread from 8.6 to 17.7 mV (sigma 2.3 mV), because ota_dp's own offset sigma is about 3.2 mV. droop now has its own trip pair (review of the first cut, 4), and droop_offset holds the sigma over 30 samples.
   * - 16
     - The locked gm_drift row sits in a configuration of kind models, which judges the schematic, while the specification binds the drift of the extracted core.
     - medium
     - A configuration of kind analog for the core, with DRC, LVS and gm_drift on the extracted netlist, and the extracted core used in the converter benches.
     - signoff/core.toml (kind analog): DRC, LVS and gm_drift_extracted on the drawn core; the converter benches simulate the extracted core.

Review of the first cut
-----------------------

The first transistor-level cut was reviewed by reading every cell, the converter bench and its script, and by runs of the CI deck. Each finding was repaired at its cause, and no limit was eased. The last column names the run that covers the repair; "CI" is the clean-clone run of .ci/run recorded in the README, and the make targets are the runs outside CI that the README also records.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Repair
     - Covered by
   * - 1
     - No unique DC solution of the converter at the cold corners, and NaN at every node at fast_cold.
     - The NaN comes from ngspice's OSDI devices evaluating at a stale Newton iterate (design notes, tiny timestep and NaN). The converter solves one operating point at 27 C, 3.3 V and typical models with every regenerative loop held by .ic, and the corner's transient holds every node of that solution. A run counts when its settle check passes and its cycles are counted on the power gate.
     - convert, light_load and load_step at all four corners and the load_step samples (CI); each prints held_nodes and attempt.
   * - 2
     - Converter CPU time, and the stop on a 2.5e-21 s step at reltol 1e-3.
     - The stop is the stale-iterate NaN above, not breakpoint handling. Trim from one core run and the geometric step, start from the probe-corrected vc, 5.5 us runs for convert and light_load, merged fingers in the extracted core, and 2 instances with m for the power stage. reltol 1e-3 and trtol 20 agreed within the accuracy bounds but stopped too often, so they are not used. A profile of the transient (design notes, where the converter transient spends its time) puts 1,100 of the 1,290 points of each period within 5 ns of the two power edges, where the truncation error of the PSP devices' internal nodes sets 4 to 15 ps steps, and 2,051 of the matrix's 2,662 nodes inside the PSP instances.
     - CPU of each converter bench at each corner, and the CI's CPU and wall time, in the README. Not met: see signoff/pending (converter_cpu, ci_cpu).
   * - 3
     - load_step not settled before the step.
     - The run starts late in an off-time, as steady DCM stands before a clock edge (both switches off, the inductor empty, pwm_comp in reset with the ramp above vc), so its first pulse is a whole one; the earlier start at the clock edge lost the first pulses to a comparator still in reset (design notes, lost first pulse). vc is corrected from a 1.5 us first run at the load, and from a second one where the first ran in DCM more than 10% from the load (design notes). The settle check stays at 2 mV in 2 us.
     - vout_40ma and the load_step settle figures at every corner and sample (CI).
   * - 4
     - droop's own offset, trip sigma 2.3 mV.
     - droop has its own trip pair (80u/4u), 0.67 mV sigma.
     - droop_offset (sigma over 30 samples) and droop_trip_mv_mismatch (CI).
   * - 5
     - Block benches biased from an ideal 10 uA source.
     - pwm_comp, zcd and deadtime benches take their bias from the core's bias_beta, as in the converter.
     - pwm_comp, zcd and deadtime rows at every corner (CI).
   * - 6
     - Crossover near 440 kHz against the planned 200 kHz, 135 mV of ripple on vc.
     - Kept as a departure. With the 200 kHz loop of the first network the 40 to 125 mA step took more than 10 us to recover and, once droop helped, overshot. The second network (R2 350 kOhm, C1 3.45 pF, C3 5.05 pF) crossed near 475 kHz in a hand calculation. The model of the third cut measured it at 469 kHz with 48.4 deg at 100 mA, but gave only 42.9 deg at 10 mA at tt and 39.9 deg at fast_cold, so the network was drawn a third time with split zeros (design notes, phase margin under 45 deg). It crosses at 441 to 499 kHz at 100 mA and at 38 to 51 kHz at 10 mA (model bench, every corner), and the step rows show what the higher crossover buys.
     - step_deviation and step_recovery (CI); loop_phase_margin and the crossover figures of the model bench at every corner.
   * - 7
     - The ramp comparator and integrator, and the zcd, differ from the specification's block list.
     - Departures kept, with their reasons below the table.
     - saw_reset, switching_frequency and gm_drift for the sawtooth; zcd_trip, zcd_turn_off, zcd_reverse_peak and reverse_current for the zcd (CI).
   * - 8
     - sw undershoots to -1.29 V and the PMOS sees 4.59 V.
     - One power instance per switch had put the model's 35 Ohm gate resistance in series with the whole gate; the switches are now 15 and 16 parallel instances (written with m), and the NMOS pull-down is three times the pull-up so gn holds pgnd against the Miller current. sw now falls to about -1.03 V and the PMOS sees 4.33 V at tt. The rest is the NMOS conducting in reverse through the dead time, which the zcd recovery and the fast corner's 1.2 ns floor do not let us shorten.
     - Stress figures (vds_max_v, vgd_max_v, sw_min_v) of convert and light_load at every corner (CI). Still above the 3.3 V rating: device_stress in signoff/pending.
   * - 9
     - droop's gate opens inside the regulation band.
     - The gate threshold is at fb = 1.182 V, between the lowest steady Vout (1.188 V) and 1.176 V.
     - droop_gate and droop_gate_mismatch (CI). The release run (make release) was made at slow_hot (18 us) and at tt (12 us); both peaked above 1.224 V and had not settled, and the other corners and the samples were not run (README, signoff/pending).
   * - 10
     - droop_steady and droop_release could not fail.
     - fb is held at 1.188 V in both windows, the rows run over 30 samples, and the trip step has a row of its own.
     - droop_steady_mismatch, droop_release_mismatch, droop_trip_mv (CI).
   * - 11
     - Power-up with vref present drives amperes into the inductor.
     - por_n is buffered out as pgood. The host ramps vref to 0.6 V after pgood rises (29 us in two slopes). In the third cut this order turned out to hold pgood low for ever, so the host now starts vref at 0.2 V (below).
     - make powerup (README): with vref ramped, Vout peaked under 1.224 V at tt, slow_hot and slow_cold but had not settled at 35 us; the fast_cold run did not finish; with vref static, 2.35 A and 1.553 V at tt.

Departures from the block list
   The ramp comparator is a differential pair with a cross-coupled load whose thresholds come from a tapped rppd string hung from the reference buffer, and its hysteresis from a 10 uA sink switched on after each trip. The published OTA-R Schmitt trigger sets its thresholds as R2 times bias currents (IR plus or minus IB2), so its ramp amplitude follows the resistor and the bias rather than the reference. The string sets both thresholds as fractions of the buffered tap, so the ramp amplitude follows vref, and the modulator gain with it. The integrator pair runs linearly at a fixed 0.15 V input difference, so its current is Gm times a fixed voltage and the slope follows the pair's Gm, which the beta multiplier holds as k/R. A saturated pair would copy the tail current, whose drift is that of the reference current rather than of Gm. The first cut's gm_drift (65 to 96 ppm/C) and frequency spread over eight samples (3.89 to 4.10 MHz) come from this arrangement.

   The zcd is a common-gate pair of power-NMOS finger replicas. A plain PMOS-input pair cannot take sw near and below 0 V without a level shift, and the level shifts tried first settled with a 10 ns time constant or lost 0.4 V of bias when sw fell to -0.7 V, so the detector stayed tripped through the blank (design notes, zcd front end). In the common-gate pair both inputs enter at the sources, and the replica sets the trip in amperes rather than volts.

Third cut
---------

The loop model and the datasheet's application circuit brought two more findings. Both are in the design notes with their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Repair
     - Covered by
   * - 12
     - The model gave under 45 deg for the DCM loop at 10 mA at every corner (39.9 deg at fast_cold) and 42.8 deg at 100 mA at fast_cold.
     - The zeros are split to about 55 and 200 kHz with the integrator at about 116 kHz, C2 holds vc against the ramp's reset, and load_step runs to 16 us because the lower first zero settles more slowly.
     - loop_phase_margin (model bench) at every corner, step_deviation and step_recovery (CI), and the planted zero_capacitor fault.
   * - 13
     - With vref held at 0 V until pgood, the sawtooth does not run, so por never releases and pgood never rises.
     - The host raises vref to 0.2 V with VIN, waits for pgood and ramps vref from there. por releases at 0.15 V and above at every corner.
     - make por_vref (README). The power-up with this order has no figure yet; a run at tt did not finish within 60 minutes (signoff/pending, powerup_order).


Review of the third cut and of the revised plan
-----------------------------------------------

The third cut was read as landed and run once from a clean clone (SIGNOFF PASS, 429 CPU minutes, 56 minutes on 8 cores). Findings 25 to 29 come from that run's waveforms and the kit's process specification ("SG13G2 Process Specification", sections 2.4 and 2.5). The plan was then revised with ring_damper, the soft start, the lockout, pgood from fb, the rated lengths, the prompt NMOS turn-on, the loop modes and the CPU budget, and one reviewer who had only the specification and the revised plan hunted faults in it by hand arithmetic (findings 20 to 24). "CI" below is the clean-clone run of .ci/run that the README records.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Soft start into an empty output: the 12 ns reset blank makes a pulse every cycle, so with Vout near 0 the inductor reaches about 240 mA whatever the soft start asks.
     - high
     - The clock's set is skipped while vc lies below the ramp valley, and vc is held just under the valley while por is low.
     - make powerup at tt (2026-12-25, extracted core): the inductor peaked 121.8 mA above the load into 12 Ohm and 138.6 mA into 120 Ohm, and Vout rose monotonically (largest fall of its 1 us mean 0.67 and 2.46 mV). The runs at the other corners did not finish (signoff/pending, powerup). softstart bench in CI for the hold and the skip threshold; light_load in CI for the skip in steady DCM (row skip_steady).
   * - 21
     - After a release from 125 to 40 mA the DCM loop alone overshoots by tens of millivolts and settles in tens of microseconds.
     - high
     - Release target under 1.224 V and back within 1% by 20 us, a release counterpart of droop if the model shows the linear loop cannot, settle checks on cycle averages. The model showed 1.2287 V at tt without it, so overshoot takes 0.52 uA out of the integrator while fb stands above its copy and above 1.212 V, and the converter benches judge cycle averages.
     - The overshoot rows (overshoot_trip bench, every corner and 30 samples at tt, CI); the model's release figures (model bench and convert, every corner, CI); the release runs at four corners (make release, README, load release). The step's settle by 6 us is unmet (signoff/pending, step_settle).
   * - 22
     - A soft-start time set by a beta-multiplier current goes as C R² times the mobility and spreads 3.5:1.
     - medium
     - The soft-start capacitor is charged by vref across an rppd, so its time goes as RC.
     - softstart bench in CI at every corner and at the three crossings (`signoff sim` of 2026-12-25, schematic): ss reaches vref 42.7 us after the release at tt, 34.3 us at fast_cold and 52.5 us at slow_hot, 0.80 to 1.23 of the tt figure (row softstart_ramp, 30 to 60 us).
   * - 23
     - sw rides the reverse-conducting NMOS for the whole falling dead time, because the NMOS turn-on waits for the sensed PMOS gate and four driver stages.
     - medium
     - deadtime turns the NMOS on from a sense of sw, armed by pwm low, beside the gate sense; the low-side driver stages are skewed towards the NMOS turn-on.
     - sw_undershoot_fast and sw_undershoot_slow (deadtime bench, every corner, CI); sw_low_ns and the stress figures of convert and light_load at every corner (CI).
   * - 24
     - ring_damper loss if the NMOS let go 30 ns after the zcd trip: up to 0.9 mW at 10 mA.
     - medium
     - Checked against the built zcd, whose trip-to-off time is 8.7 to 10.4 ns with the new driver, so the damper takes far less.
     - damper_loss (ring_damper bench, every corner, CI); damper_loss_mw printed by light_load at every corner (CI).
   * - 25
     - CI took 429 CPU minutes against 150, 363 of them in the converter benches.
     - high
     - ring_damper and the prompt turn-on cut the time points, the convert bench runs the model, so model_check and its converter runs are gone, and each converter run is cut to its settle window on cycle averages (load_step 16 to 9.5 us).
     - CI's CPU and wall time and each converter bench's CPU at each corner in the README; time points per microsecond and the cuts in the design notes. Still open (signoff/pending, converter_cpu and ci_cpu).
   * - 26
     - At 10 mA sw rings between about -0.7 and 2.6 V at about 53 MHz through the whole DCM idle.
     - medium
     - ring_damper joins sw to the output through an rppd and a PMOS-NMOS switch while zc_latch holds both switches off, and lets go on the clock.
     - ring_peak, damper_off_while_switching, damper_lead and damper_loss (ring_damper bench, every corner, CI); ring_peak_v of light_load at every corner (CI).
   * - 27
     - The power switches and drivers sat at 0.4 and 0.45 um, below the lengths for which the kit states its 3.3 V gate rating.
     - medium
     - Power PMOS 18 mm at 0.5 um and NMOS 8 mm at 0.6 um, drivers at the same lengths and resized for the larger gates.
     - efficiency and the stress figures of convert at every corner, gate_edge_pmos and gate_edge_nmos (CI).
   * - 28
     - At 100 mA the NMOS turns off before the clock, while the model takes 100 mA as CCM.
     - medium
     - The model takes the mode that the transistor run shows and prints it.
     - convert prints dcm_cycles_pct of its 100 mA run and model_dcm_100ma, the mode that the model then takes, with the margin in it, at every corner (CI); the model bench prints dcm_*ma and dcm_*ma_from_run for each load (CI).
   * - 29
     - por never releases at ss_bcs_hot with VIN at 3.0 V, and with vref static the power-up drives amperes into the inductor.
     - high
     - A lockout that rises between 2.70 and 2.95 V at every corner and crossing, an on-chip soft start, pgood from fb.
     - The lockout compares an rppd tap of avin with vref and rises at 2.857 to 2.868 V and falls 0.22 to 0.26 V lower at the four corners and the three crossings (startup, `signoff sim` of 2026-12-25, por schematic, extracted core; rows lockout_rise and lockout_hysteresis, and make crossings). With vref static, make powerup at tt peaked at 1.2031 V into 12 Ohm and 1.2031 V into 120 Ohm, and pgood rose at 67.0 and 66.0 us (2026-12-25, extracted core); the other corners did not finish (signoff/pending, powerup).
   * - 30
     - Power PMOS on once during a 10 us VIN ramp at slow_cold, before por, while avin lags pvin; trim steps uneven from bottom-plate coupling.
     - medium
     - Documents narrowed; no circuit change yet.
     - signoff/pending, powerup; datasheet, frequency trim.
