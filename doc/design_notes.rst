Design notes
============

Failures met while building the first transistor-level cut, each with its cause and the fix. All runs were schematic simulations at the corner named.

Reference and sawtooth
----------------------

Slow trip of the ramp comparator
   With the cross-coupled load at a ratio of 0.5 the trip came 13 ns and 57 mV after the ramp crossed its threshold, and at 1.5 the hysteresis grew to about 100 mV and followed Vov. The load ratio is now 0.75, and a 10 uA sink on c2, switched on only after the trip, supplies the hysteresis.

vl bounced on every reset
   Reset charge injection and the ramp's own parasitics swung the ramp's lower level vl between 0.26 and 1.1 V, because vl had almost no capacitance to ground. A 1 pF cap_cmim now holds it.

Reference buffer rang after each reset
   The comparator kicked the buffered tap t, and the 150 fF Miller capacitor had no zero resistor, so t rang by 0.1 V for 150 ns. The Miller capacitor is now 600 fF with a 10 kOhm unit in series, and the comparator threshold is fed through a 10 kOhm, 0.3 pF filter.

Integrator return current moved the taps
   Returning the integrator current into a tap below the buffer's feedback node would have moved t from 1.5 to 1.2 V. vl sits on its own string hung from t, so its rise is a fixed fraction of the integrator input difference.

Slow start and a false bias_ok on the fast ramp
   The long PMOS pull-up could not lift the start-up node st during a 1 us ramp, and its channel charge pulled st to -0.33 V, so the reference started 0.7 us after the ramp and bias_ok read high with no current for avin between 0.5 and 1.1 V. A mirror of vp against a long NMOS sink gated by avin did not help, because the sink's gate capacitance coupled the sense node up. A 96 fF cap_cmim from avin to st fixed both.

Frequency spread from mismatch
   With 0.1 V across the integrator inputs and an 8u/4u NMOS mirror, six samples spread from 3.67 to 4.25 MHz. With 0.15 V and a 16u/8u mirror, eight samples spread from 3.89 to 4.10 MHz. A 0.2 V difference was tried too and raised the Gm drift to 271, 343 and 185 ppm/C (tt, slow_hot, fast_cold), because the pair's compression then overcompensates the drift of 1/R.

gm_drift operating point at fast_cold, -40 C
   The operating point failed with no hints. The bench now carries .nodeset lines on the reference, the buffer and the comparator.

Bench details
   A control variable named gmin clashed with the ngspice option of that name, reset_ns came out negative when the window opened inside a clk pulse, the slow corners at code 0 did not fit eight periods in 5 us, and a failed por measure that later lines used voided the startup run. Each is mended in the deck.

Error amplifier and loop
------------------------

ota_fc_ac bench read 52 dB of gain
   The 1 MOhm resistor that closed the DC bias loop loaded the output. A 1e12 Ohm version then failed the operating point, because gmin is of the same order. The bench now closes the loop through a buffer, 1 MOhm and 1 F, so the output sees no resistive load.

Input pair sat too low in the supply
   With the pair's wells at avin, body effect put Vsg at 1.26 V and the tail at 1.86 V. The wells are now tied to the tail, which brings Vsg to 0.70 V and leaves room for the tail device.

Output low limit of 0.475 V at slow_hot
   The folding sinks were close to triode. Wider sinks (108u/4u) and cascodes (40u/1u), with the folding nodes near 0.3 V, give 0.425 V. The 0.4 V budget is still missed by 25 mV at slow_hot.

First network recovered too slowly from the load step
   A first zero at 8.9 kHz (C1 of 130 pF) met every phase-margin budget, but in a switching-level calculation the 40 to 125 mA step took about 50 us to recover. droop's current into vc is absorbed by ota_fc (it only moves inn by I/Gm), so the integrator alone must make the jump from the DCM to the CCM duty. The first zero moved to 50 kHz (R2 C1 of 3.5 us), which gives 14 us at tt in that calculation and costs phase margin (see the datasheet figures).

droop's gate input lagged fb by 0.75 us
   A 1 MOhm divider with the rppd and gate capacitance was too slow. It is now a 200 kOhm chain.

droop's gate comparator oscillated
   Switching the shared bias node into the output filter moved the bias by 0.3 V and kicked the gate node by 35 mV. droop now has its own 2.5 uA bias and a switched NMOS sink.

droop's gate comparator decided too slowly
   An 80u/4u pair at 5 uA took about 2 us with 1 mV of overdrive. It is now 40u/2u at 10 uA.

Switching path
--------------

Net named gnd in deadtime
   ngspice treats a net called gnd as ground, so the sensed NMOS gate was shorted and dp never rose. The sense nets are renamed (gnlo, gphin).

One instance for each power switch
   The model adds a fixed gate resistance (rgo, 35 Ohm) to each instance. One PMOS of 1500 fingers gave a 1 ns gate RC, an sw undershoot to -1.6 V and 4.9 V across the PMOS. The switches are now 15 PMOS instances of 1 mm and 16 NMOS instances of 400 um.

Body diode in dead time
   The kit's junction model goes linear above about 2 mA, so the junction alone would sit near -2.7 V at 100 mA. In dead time the current really flows in the NMOS channel in reverse with its gate at 0 V, about -0.73 V at 100 mA (tt). The efficiency figure includes this loss.

Dead time of 0.64 ns at fast_cold
   With plain skewed sense inverters the non-overlap was too short. A long-channel inverter pair in each sense path adds about 0.5 ns, which gives 1.29 ns at fast_cold.

pwm_comp delay of 26 ns
   With ota_dp at 10 uA, o1 swings from 0.18 to 1.8 V through a slow L = 2u gain NMOS. The pair now runs at 60 uA, the gain NMOS is short and o1 is clamped, for 6.7 to 8.2 ns. This costs 110 to 132 uA against a budget of about 100 uA.

zcd front end stayed tripped through the blank
   A PMOS follower level shift into the 160 um2 pair settled with a 10 ns time constant. A common-gate pair with one diode reference lost 0.4 V of gate bias when sw went to -0.7 V and needed 40 ns to recover. The zcd now compares two replicas of one power-NMOS finger, injects the trip current into the sw side only, drives the common gate from a follower and keeps the PMOS loads alive with 5 uA keepers.

zc_latch blank shorter than the zcd recovery at fast_cold
   The 12 ns blank came out at 9.6 ns against a 9.45 ns zcd recovery. The blank RC went from 17 to 21 ns, for 2 ns of margin.

Bench operating points
   The zcd bench failed its operating point at fast_cold until a .nodeset was added, and the pwm_comp bench failed because its pwm_latch loads were bistable, so por_n is held low there for the first 20 ns.

Whole converter
---------------

Start from uic failed
   With uic every node not in .ic starts at 0 V, so por re-asserted at once, the compensator clamp pulled vc to 0 and the first run never left start-up within 2 us. Adding internal nodes to .ic then stopped the run at its first timepoint. The converter benches now let ngspice find the DC solution with the averaged operating point held by .ic: Vout, fb and the compensator's capacitors charged, vc from the duty and the measured ramp levels, por released, pwm_latch reset and zc_latch set. Both switches are off in that solution, so the inductor starts at zero current and reaches its load current within the first cycle.

CPU time of the converter transient
   At the header's reltol of 1e-4 the converter needs 30 to 55 s of CPU per simulated us (DCM is the slower), so a 30 us run takes 15 to 27 minutes. At reltol 1e-3 it ran two to three times faster, but ngspice stopped on a tiny timestep at random times between 14 ns and 2 us, always naming the input node vbus. A 0.5 nH ESL on the input capacitor, a source inductance, a softer source, itl4 = 100 and gmin = 1e-11 each moved the stop without removing it, and it happened with pvin fed straight from the source too, so the cause is not found. The converter decks keep the header's tolerances, and the runs are shortened instead (12 us for convert and light_load, 25 us for load_step), which the start at the operating point allows. The ESL stays in the bench because real input capacitors have it.

Tiny timestep at the header's tolerances
   The same stop came once at 14 ns in a load_step run at tt with the header's tolerances, at a moment when nothing switched. gmin = 1e-10, trapezoidal integration, a smaller input capacitor and no ESL each passed that point. A converter run that stops on a tiny timestep is now repeated with gmin = 1e-10 and then with trapezoidal integration, and the bench prints which attempt gave its figures.

Switching frequency in DCM
   At 10 mA sw rings through mid-supply after the NMOS turns off, and counting sw edges gave 38 MHz. Cycles are now counted on the falling edges of the PMOS gate.

Converter operating point at the cold corners
   At slow_cold and fast_cold the DC solution of the whole converter failed through gmin and source stepping, and so did ngspice's transient fallback. The converter decks now carry .nodeset guesses for the reference, the sawtooth, ota_fc, the zcd and the drivers, taken from the block benches at tt.

Trim code direction
   The trim search first assumed that a higher code adds capacitance. In the sawtooth a higher code removes capacitance and raises the frequency, so the successive approximation keeps a bit while the frequency is still below 4.0 MHz.

Second cut: corners, numerics and the drawn core
------------------------------------------------

All runs below are `signoff sim` runs of one bench at one corner, or ngspice runs of a deck that such a run wrote, on 2026-12-22 and 2026-12-23. Each says whether it simulated the schematic or the extracted core.

Tiny timestep and NaN at a comparator trip
   The stops on a 2.5e-21 s step and the NaN at the cold corners have one cause in ngspice 45, read in its source (osdiload.c and dctran.c): the kit's PSP and r3_cmc devices are OSDI devices, which evaluate at the previous Newton iterate (CKTrhsOld), and after a rejected Newton attempt the transient loop cuts the step but does not restore that iterate. One wild or NaN iterate at a comparator or latch trip therefore poisons every retry, down to the smallest step; `show` after the stop gives NaN terminal voltages on the devices, and the node named in the message is only the first node of the matrix (reordering the netlist turned vbus into pgnd). The same mechanism poisons the cold operating point: gmin and source stepping, and the transient fallback, all start from the NaN iterate. The stop is not in breakpoint handling. Fix: the converter no longer asks for a cold DC solution (next note), and its transient runs at gear integration and reltol 1e-4, where three 20 us load_step runs at tt passed that died under trap at 1e-4 (3 of 3) and under gear at 1e-3 with a 0.5 ns largest step. A run that still stops is repeated with the default trtol (below) and then with a 1.7 ns largest step, which moves every step of the run; each bench prints the attempt that gave its figures.

A start that holds every node
   The converter now finds one operating point only, at 27 C, 3.3 V and typical models, with each regenerative loop held by `.ic` (both latches, por, the ramp below its threshold with clk low, the start-up node low, the compensator's capacitors at 1.2 V and vc at its averaged value) and `.nodeset` guesses from the block benches. The transient at the corner then holds every node of that solution except the supplies, the reference, the trim pins and the inner nodes of the kit's resistors and capacitors, so ngspice's transient operating point only solves the device internals near a consistent state. fast_cold and slow_cold, which had failed through every fallback, converged at once (convert, schematic). The bench prints held_nodes and start_vc_v.

Start near steady state
   A 1.5 us first run from the averaged start gives the on-time, vc and inductor current of its last two cycles. In CCM the on-time that leaves the inductor current unchanged over a cycle is the steady one; in DCM the mean current grows with the square of the on-time. The corrected vc starts the real run, so convert and light_load settle within 2.5 us and are cut from 12 to 4.5 us, and load_step from 25 to 13 us with the step at 4.5 us. The first load_step run from the uncorrected DCM duty moved 2.3 mV in the 2 us before the step (tt, schematic); from the corrected start it settles.

Converter CPU time
   Measured on one thread at tt, schematic core unless said: 4,700 time points per simulated us, about 10 ms of CPU a point. Levers and what each gave: trim from one run at code 4, the geometric step and one check run at reltol 1e-3 (core alone, 2.4 us): 2 runs of about 10 s in place of four or five 40 s runs, frequency within 0.02% of the header's tolerance. KLU: 13% faster at reltol 1e-4, but with many `.ic` nodes it stopped with "needed element doesn't exist" or hung, so it is not used. 15 PMOS and 16 NMOS power instances written as 2 instances with m: 10%. Fingers of the extracted core merged back into one device each (scripts/fingers.py, 164 to 63 MOS): half the core's share; the unmerged extraction was 29% slower than the schematic. reltol 1e-3 with a 0.5 ns largest step: 25 against 40 s of CPU per us, and Vout, efficiency and frequency within 0.03 mV, 0.09 points and 0.01% of reltol 1e-4 over 9.5 us of convert, but it stopped in two of three load_step runs. trtol 20: 44 against 60 s for 1.5 us of convert at tt with the extracted core, 30% fewer points, Vout, efficiency and frequency within 0.03 mV, 0.04 points and 0.01%, but five of seven runs then stopped on a tiny timestep (load_step at tt and in sample 1, the powerup_static run, and two load_step variants), against none of six at the default, so the default stays. trtol 40 moved the efficiency by 5.7 points. The CPU of each converter bench at each corner is in the README.

Extracted core ran at 3.31 MHz
   The first extraction of the drawn core gave 3.31 MHz at code 4 where the schematic gives 4.02 MHz: the integrator node carries about 1 pF of wiring and junction capacitance that the schematic's estimated wire load underrated. The integrator's main capacitor went from 26.8 to 22.5 um square in the schematic and in the layout script alike, which gives 4.016 MHz at code 4 on the extracted core (sawtooth bench, extracted, tt).

Load step with the first compensator
   With R2 C1 of 3.45 us the integrator took more than 10 us to make the jump from the DCM to the CCM duty, and with droop it overshot. droop's current into vc or into boost (the top of C1) collapsed vc, because ota_fc absorbs a current into its output through R2, or kicks vc by R2 times the current. Fix: droop now drives a floating current of 0.3 uA across C1 (into boost, out of the OTA's inverting node), and the network is R2 = 350 kOhm, C1 = 3.45 pF, C3 = 5.05 pF, which puts both zeros near 125 kHz and the poles near 2.6 and 3 MHz. In 20 us load_step runs at tt (schematic) the dip went to 1.1696 V with droop (30 mV) and 1.1659 V without it, Vout came within 1% about 3 us after the step and overshot to 1.2154 V with droop. A hand calculation of the averaged loop, made before the model existed, put the CCM crossover near 475 kHz with 53 deg and the DCM loop at 10 mA at 44 deg.

droop trip spread
   The shared ota_dp gave a trip sigma of 2.3 mV. droop now has its own trip pair (80u/4u at a gm/Id of about 9 /V with long loads), which gives 0.67 mV sigma over 30 samples at tt (droop_trip, schematic), and its gate threshold sits at fb = 1.182 V, below the lowest steady Vout.

droop_steady and droop_release held fb at 1.2 V
   With fb at 1.2 V the gate input never fell below vref, so a trip stuck high passed both rows. The bench now holds fb at 1.188 V, the lowest steady level, in both windows, and droop_trip_mv has its own row.

Stale operating point of the benches' supply
   bench/sawtooth.sp and bench/startup.sp set `.param vdd` themselves, which overrode the corner's supply that signoff gives, so those benches ran every corner at one supply. The deck parameter is gone; the sawtooth's frequency at slow_hot and fast_cold moved accordingly.

Start-up fault drawn in the layout only
   The planted start-up fault first changed only the layout script. `signoff extract` then refuses the layout on LVS and no netlist is written, so the fault never reaches the startup bench. A design error of this kind sits in the schematic and the layout alike, so the patch changes both. `make extracted` also could not run on a clean clone while signoff/core.toml named the merged netlist that it was about to write; it now extracts through layout/extract.toml, which names no netlist.

First cycle at the slow corners
   convert at slow_hot and slow_cold had not settled after 4.5 us (Vout moved 4.4 and 8.3 mV in the last 2 us, extracted core). The first PMOS pulse lasted 179 ns and the first period 314 ns against 100 and 250 ns later, and the inductor current reached 0.19 A, because the ramp started from the valley of the trim run at 27 C and 3.3 V (0.51 V against 0.61 V at slow_cold) and the core's bias started from the typical solution. Taking the valley from the probe run alone left the first period at 313 ns. The corner's operating point now solves the core's nodes itself, with only its regenerative loops held, and the ramp starts at the valley of the probe run's last cycles.

Overshoot after the load step
   With 0.3 uA of droop current, Vout dipped to 1.1725 V and then rose to 1.212 V after the 40 to 125 mA step at tt, and still moved 3.75 mV in the 2 us before 13 us (load_step, extracted core, tt). Without droop it dipped to 1.1676 V and came back from below, within 2 mV by 15 us. With 0.15 uA it dipped to 1.1694 V, peaked at 1.2057 V and moved 0.8 mV between 10 and 12 us, so droop's sinks are now 0.5/32 um. load_step stops at 14 us, because at slow_hot and fast_cold it still moved 2.9 and 2.4 mV between 10 and 12 us.

Slow return after a release
   After the 125 to 40 mA release at tt Vout peaked at 1.227 V and fell back at only 6 mV/us, because the loop runs in DCM there at its lowest useful duty and the inductor carries 25 to 30 mA against the 40 mA load. The release run was not settled at 12 us (release, extracted core, tt). An 18 us run at slow_hot peaked at 1.2324 V, undershot to 1.196 V and still moved 3.98 mV in its last 2 us, so the release, like the power-up below, waits on a faster DCM loop or a vc clamp at the ramp valley; both runs stay in signoff/pending.

Windup at power-up
   With vref ramped from 0 V to 0.6 V in 20 us after power-good, vc had to climb from the por clamp (0.1 V) to the ramp valley (0.6 V) before the first pulse, and the integrator wound up meanwhile. Vout jumped to 0.70 V against a target of 0.24 V with 0.97 A in the inductor, waited for vref, then lagged the ramp by 58 mV and overshot to 1.2248 V at the end (powerup, extracted core, tt). The host's ramp now slows to 6 mV/us over its last 10%. A clamp of vc at the ramp valley while por is low would remove the first burst, and stays with the soft start as later work.

Settle before the step
   The load_step run must move less than 2 mV between the two 2 us windows before the step at 4.5 us, at 40 mA in DCM. First attempt, the averaged DCM duty: 2.3 mV at tt (first cut, schematic). Second, vc corrected from the probe run: settled at tt, but not at the slow corners, where the first period ran long. Third, with the core solved at the corner and the ramp started at the probe's valley: settled at tt (0.90 mV), slow_hot (1.17 mV) and fast_cold (1.26 mV), and missed at slow_cold (2.64 mV) and in mismatch sample 1 (2.06 mV), where Vout still creeps up from the start (extracted core, the pre-CI `signoff run` of 2026-12-23). Fourth, the step 2 us later (6.5 us, stop 16 us) at slow_cold: 2.42 mV, so waiting does not help; Vout crept up at 1.3 mV/us for the whole 6.5 us (load_step, extracted core, slow_cold, `signoff sim` of 2026-12-23). The cause is the lost first pulse below.

light_load not settled at 5.5 us
   At 10 mA the DCM loop is the slowest, and in the CI run of 2026-12-23 light_load settled only at tt (reverse current 4.40 mA). At slow_hot and slow_cold vc still moved 15 mV in the last 2 us (10 mV allowed), and at fast_cold Vout moved 2.09 mV. A 9.5 us run from the same start settled at fast_cold (4.34 mA, 1,882 s of CPU) but not at slow_hot or slow_cold, where Vout had overshot to 1.209 V and still fell 2.8 mV in 2 us at 9.5 us (light_load, extracted core, `signoff sim` of 2026-12-23). The start, not the length, was wrong: see the next two notes.

Lost first pulse at light load
   The typical operating point held the ramp at 0.8 V, above the vc of a 10 or 40 mA start (0.75 to 0.79 V), so pwm_comp rested in reset. The transient then set pwm_latch with the ramp at its valley, and the comparator, still in reset, ended the first PMOS pulse after 0.1 ns. The output lost a cycle of charge (Vout fell 6 mV in 0.3 us at 40 mA) and the DCM loop took longer than the run to make it up. Fifth attempt at the load_step settle: the ramp held halfway between its valley and vc, so that the first pulse ran; the first pulses were still 24 and 15 ns against 66 ns, Vout fell to 1.1936 V and the run missed by 2.58 mV at slow_cold, while light_load now settled at slow_hot, slow_cold and fast_cold (0.65, 0.54 and 0.49 mV). Sixth: the run starts late in an off-time, as steady DCM stands just before a clock edge: both switches off, the inductor empty, pwm_latch reset and the ramp halfway between vc and its peak in the operating point and in the transient, so pwm_comp holds reset consistently and the next clock starts a whole pulse (52 ns, then 66 to 69 ns). load_step at slow_cold then settled before the step (1.24 mV) and gave 1.2002 V at 40 mA, 1.2000 V at 125 mA, 36.8 mV and 3.93 us, and light_load at fast_cold settled (0.74 mV, 4.34 mA); both `signoff sim` runs of 2026-12-23, extracted core. The other corners and the samples are in the CI run (README).

One correction of the DCM start was not enough
   At 10 mA the first run's last cycles carried 1.8 to 2.0 mA (slow_hot, slow_cold, fast_cold), and the square law alone, applied to the gate's on-time, took the second run to 16 to 19 mA, because the modulator's delay and the switching edges do not scale with the on-time. While the last cycles run in DCM more than 10% from the load, a second 1.5 us run is made, and vc comes from the two runs with the root of the current taken as linear in vc (scripts/converter.py, secant_control; tests/test_converter.py).

Efficiency read while the output filter still swung
   From the new start the convert run at tt read 92.40% where the run before it had read 93.39%, with the same cycles (127.3 to 128.0 mW drawn from pvin per cycle in both). In the earlier run the inductor's mean current still rose from 97.8 to 100.2 mA across the 2 us window, so the output capacitor supplied part of the output power and the ratio of the means read one point high. The efficiency now takes the power that went into the output capacitor and the inductor over the window (from their voltage and current at its two ends, which lie at the same point of the cycle) off the input power, and the bench prints it as stored_mw. The two runs then read 92.49 and 92.58% (convert, extracted core, tt: the CI run of 2026-12-23 and a `signoff sim` run of the same day, read again by scripts/converter.py).

Where the converter transient spends its time
   A 1.5 us probe run at tt (extracted core, ngspice `rusage all`, one thread) took 91.6 s: 7,944 accepted and 3,282 rejected time points, 39,731 Newton iterations, 55 s loading devices, 21 s factoring and 4 s solving. The matrix has 2,662 nodes, 2,051 of them the seven internal nodes of each of the 293 PSP instances (bulk network, source, drain, gate resistance and noise nodes), because the kit's hv model has non-zero rgo, rbulko and rjunso. About 1,100 of the 1,290 points of each period lie within 5 ns of the two power edges, at steps of 4 to 15 ps. Comparing the local third derivative of every node with its tolerance, the points are set by the truncation error of the internal source, bulk and gate nodes of the driver, zc_latch, deadtime and power NMOS devices. itl4 = 30, abstol = 1e-10 and vntol = 1e-5 changed the point count by less than 1%, so the step follows the charge truncation, not Newton failures; trtol = 10 took 12% fewer points, chgtol = 1e-13 stopped on a tiny timestep at 59 ns, and KLU refused the .ic of inner nodes of the rppd strings (the divider's six first), and a deck holding part of the .ic list was still in its operating point after 60 s, where the default solver needs 8 s. None of these is taken up, and converter_cpu and ci_cpu stay in signoff/pending.

Third cut: the loop model and the start-up order
------------------------------------------------

The runs below are `signoff sim` runs of 2026-12-24 with the core extracted and the other blocks as schematics. The model figures are from the model bench (scripts/model_bench.py), which fits the compensator's AC run at the corner and computes the averaged loop.

Phase margin under 45 deg in the model
   With the network of the second cut (R2 350 kOhm, C1 3.45 pF, C3 5.05 pF) the model gave 42.9 deg at tt, 44.9 at slow_hot, 43.7 at slow_cold and 39.9 at fast_cold, each at 10 mA in DCM, and 42.8 deg at fast_cold at 100 mA. The DCM loop crossed at 43 to 58 kHz, below both zeros (113 and 141 kHz at tt), so they gave it only 43 deg of lead. In DCM the loop gain above the stage's pole goes as the integrator's speed over f squared, and in CCM above the resonance as the integrator's speed over the product of the zeros. For a fixed CCM crossover, scaling the zeros and the integrator together therefore leaves the DCM crossover at the same fraction of the zeros and the margin unchanged. What helps is splitting the zeros, one well below the 107 kHz resonance and one well above it, because two unequal zeros lead more at the DCM crossover for the same product. A search over the integrator, the zeros and the poles, made with the model's functions and the stage figures of the four corners in a scratch script that was not kept, gave the two networks tried here.

   First attempt, integrator 83 kHz, zeros 45 and 169 kHz, poles near 2 MHz (R2 474 kOhm, C1 7.36 pF, C3 3.65 pF): 52.1, 53.4, 51.8 and 48.6 deg. The load step at tt dipped to 1.1605 V and at slow_cold to 1.1549 V (45 mV), 2 to 3 us after the step, because vc climbed towards the CCM duty at half the former speed, and neither run settled by 14 us (Vout moved 2.13 and 5.34 mV in the last 2 us).

   Second attempt: integrator 118 kHz, zeros 55 and 200 kHz, poles near 2.5 MHz (R2 547 kOhm, C1 5.22 pF, C2 69 fF, R3 12.1 kOhm, C3 3.14 pF): 52.0, 54.4, 53.0 and 48.6 deg, and 55.8 deg at 100 mA at tt. At tt the step dipped 29.8 mV and recovered in 3.51 us (31.8 mV and 3.03 us before). At slow_cold it dipped 35.4 mV, but the slow tail of the lower first zero still moved Vout by 2.45 mV in the 2 us before 14 us. light_load at fast_cold gave no figure: both first runs ran every pulse at the 9.9 ns minimum on-time and carried 2.0 mA, so the two could not give a start. The ramp's reset, just before each clock, kicks vc down by about 100 mV through pwm_comp's input pair, and with C2 at 69 fF vc sat below the ramp valley as each pulse began.

   Third attempt, adopted: the second with C2 at 131 fF, which holds vc against the kick, and R3 at 6 kOhm, which moves the R3 C3 pole up to give back the phase that the larger C2 takes (C2 alone gave 44.96 deg at fast_cold at 100 mA). The model gives 51.2, 53.4, 52.1 and 46.6 deg (tt, slow_hot, slow_cold, fast_cold), the least at 10 mA except at fast_cold, where it is at 100 mA, and 52.6 deg at 100 mA at tt. load_step now runs to 16 us for the tail of the lower first zero. At tt convert gave 1.2010 V, 92.54% and 3.924 MHz with 136 mV of ripple on vc (133 mV before).

pgood never rose with vref at 0 V
   The start-up order asked the host to hold vref at 0 V until pgood rose. The sawtooth's thresholds are fractions of its reference buffer's output, 2.5 vref, so with vref at 0 V the ramp sits still, no clock pulse comes, and por, which counts clock pulses, never releases. With vref held at one level (bench/por_vref.sp, make por_vref), por stayed low at 0.05 V at all four corners and at 0.1 V at slow_hot, and released at 0.15 V and above at all four. The host now raises vref to 0.2 V with VIN and ramps it from there after pgood (README, start-up). A power-up run at tt with this order did not finish within the bench's 60 minutes on a machine shared with CI, so the order has no power-up figure yet.

Noise of the rppd resistors
   The kit's rppd is an r3_cmc device, and ngspice's .noise lists each one's body and end contributions. In the compensator's own noise at vc from 10 Hz to 2 MHz, the rppd resistors give 1.0 to 1.3% of the power over the corners (model bench, adopted network); ota_fc's input pair and folding sinks give most of the rest. The model carries the compensator's noise, referred to fb, through the closed loop to Vout. This is an estimate only, because ngspice has no periodic noise analysis and the switching stages add nothing to it.


Fourth cut: the switching stage and the DCM idle
------------------------------------------------

The power switches and their drivers moved to the rated lengths, the NMOS now turns on from a sense of sw, and ring_damper joins sw to the output in the DCM idle. The runs below are `signoff sim` runs of 2026-12-24, block benches on schematics and converter benches with the core extracted.

sw sense at the bottom of the dn stack
   The first prompt turn-on put the sw sense device under the gphin device in dn's pull-down stack. dn then had to discharge the stack node as well, and gphin was pushed to 3.8 V through the gate capacitance of its device. With the sense device on top, its drain at dn, sw spent 0.90 ns below -0.5 V at tt against 1.00 ns (deadtime bench, schematic).

deadtime bench locked up at slow_cold
   The bench forces a triangle of inductor current into sw. At slow_cold its operating point came out with hold high, gn low and sw on the NMOS body diode at -0.66 V, and the forced current kept it there. The first PMOS turn-on from -0.7 V pumped the zcd's gate bias to 1.3 V, the zcd stayed tripped through every blank, and the bench read 67.6 ns below -0.5 V. A nodeset on the new stack node fixed it once and failed again after a 4% change of the zcd's injection resistor, so the bench now starts with zc_latch cleared through .ic on its two latch nodes. In the converter the inductor current would decay through the diode instead.

echo rewrote gnd
   ngspice's echo printed `sw_under_gnd_v = ` as `sw_under_gnd_v=`, the same handling of the word gnd that renamed a net in deadtime earlier, so the bench prints that figure with print.

An NMOS damper switch conducted below ground
   With the damping resistor on the sw side and an NMOS switch behind it, the switch's far terminal follows sw to -0.8 V while the damper is off, and an NMOS with its gate and body at ground then conducts about 2 mA per 100 um (device run at tt). Only a PMOS touches the resistor's far end (mid), with an NMOS behind it towards the output.

Damper PMOS with its well at avin
   At the 1.2 V Vsg that the output gives it, a 100 um PMOS with its well at avin measured 20 kOhm at tt and 3 MOhm at slow_cold, against 160 to 250 Ohm with its well at its source. The well is tied to the node between the two switches (x).

x floating while the damper is off
   x was kicked to 4.2 V when sw slewed, and the NMOS's drain-source capacitance carried it into the output: 80 uA while a power switch was on (ring_damper bench, tt). A small PMOS holding x at avin gave 51 uA. A 1.35 pF cap_cmim from x to avin, a wide pull-up on the PMOS gate and smaller switches gave 1.4 uA. A wider hold PMOS made it worse, because its gate is the NMOS gate and picks up x through it.

400 um damper PMOS
   The whole switch reached 197 Ohm at slow_hot, so the damper was far above the ring's 360 Ohm. At 600 um the switch is 133 Ohm there and the gate drive energy barely changed.

Ring peak read into the PMOS turn-on
   light_load first read a ring peak of 1.99 V at tt with the damper in, because its window ran to the PMOS gate at mid supply. sw, left floating once the clock has opened the damper, is pulled down by the falling PMOS gate through its gate-drain capacitance before the PMOS conducts. The window now ends at the clock's rise, as on the ring_damper bench, and the same run reads about 0.02 V.

Time points before and after each change
   Each state was run once with `signoff sim` at tt, convert (100 mA) and light_load (10 mA), extracted core, on 2026-12-24, on a machine that ran six or seven such runs at once. The time points are the accepted points of the measured transient over its last whole cycles, sorted by the state of the power gates at mid supply: PMOS on, NMOS on, both off within 10 ns of the PMOS turn-off (falling), and both off otherwise (off, which at 10 mA is the DCM idle). The first row was read from the waveforms of runs made before the converter script printed these figures. CPU is that of the whole bench (trim search, operating point, first runs and the transient), and at 10 mA two first runs were made in every state.

   .. list-table::
      :header-rows: 1

      * - State
        - Load
        - Points per us
        - PMOS on / NMOS on / falling / off (%)
        - sw below -0.5 V (ns)
        - CPU (s)
      * - Third cut
        - 100 mA
        - 4,964
        - 34.5 / 30.9 / 13.8 / 20.9
        - 1.36
        - 485
      * - Rated lengths
        - 100 mA
        - 5,194
        - 34.9 / 32.6 / 14.2 / 18.3
        - 1.45
        - 476
      * - Prompt NMOS turn-on
        - 100 mA
        - 5,157
        - 35.3 / 32.5 / 12.9 / 19.2
        - 0.90
        - 475
      * - ring_damper
        - 100 mA
        - 5,194
        - 35.3 / 32.4 / 12.8 / 19.5
        - 0.90
        - 553
      * - Third cut
        - 10 mA
        - 10,390
        - 13.8 / 8.4 / 6.6 / 71.1
        - 0.94
        - 1,227
      * - Rated lengths
        - 10 mA
        - 10,250
        - 13.9 / 9.8 / 7.8 / 68.5
        - 0.93
        - 1,176
      * - Prompt NMOS turn-on
        - 10 mA
        - 10,240
        - 14.9 / 9.8 / 7.1 / 68.2
        - 0.68
        - 1,171
      * - ring_damper
        - 10 mA
        - 6,165
        - 21.5 / 16.5 / 11.6 / 50.4
        - 0.66
        - 723

   The convert run of the last state includes the model (about 60 s), which the bench now runs first. At 100 mA neither change moved the count much: the prompt turn-on shortened the undershoot by 0.55 ns but the points of the falling edge went from 14.2 to 12.9% only, because most of them sit in the fast fall of sw and the NMOS turn-on itself rather than in the plateau below ground. ring_damper took 40% of the points out of the 10 mA run. After it, the idle from about 130 to 240 ns of the period costs 5 points per 10 ns (the 2 ns largest step), and the points of a 10 mA cycle (about 1,575) gather at the clock and the PMOS turn-on (310 in the 20 ns around them), the PMOS turn-off (430 from 20 to 40 ns), and the zcd's NMOS turn-off with the damper's turn-on (450 from 70 to 100 ns).

   Over the corners, the clean-clone CI run of 0321664 (every change in) took 576, 504, 660 and 696 s for convert (tt, slow_hot, slow_cold, fast_cold, each with the model's block runs and the model), 854, 712, 1,001 and 968 s for light_load, and 1,373, 1,277, 1,692 and 1,659 s for load_step, with 1,359 to 1,449 s in the 8 samples. The CI run of 8cd2076 (third cut) had taken 469 s (slow_hot) to 638 s (fast_cold) for convert without the model, 1,109 to 1,581 s for light_load and 1,330 to 1,823 s for load_step at the corners; its per-corner figures for slow_cold are not recorded. At 10 mA the damper's share is the whole of the gain, about 35% of each light_load run; at 100 mA and in load_step, which spends most of its 16 us above 40 mA, the three changes together moved the CPU by less than the spread between runs.

Efficiency at the rated lengths
   With the power PMOS at 18 mm and 0.5 um and the NMOS at 8 mm and 0.6 um, sized for 0.33 and 0.24 Ohm at tt (0.32 and 0.22 Ohm before), the gates and drivers take 94 pF of effective gate capacitance against 53 pF (deadtime bench at tt, schematic), about 1.8 mW more at 4 MHz and 3.3 V. convert at tt read 91.08% with the rated lengths alone and 91.32% with the prompt NMOS turn-on as well, against 92.54% before; the efficiency sweep at tt (``make efficiency``, 2026-12-24) gave 64.10% at 10 mA against 70.91%. Shorter switches were not tried, because the on-resistance budget sets their widths and the gate charge goes with width times length.


Fifth cut: settling after a load step, the release and the converter's CPU
--------------------------------------------------------------------------

The runs below are `signoff sim` runs of 2026-12-24, converter benches with the core extracted and the other blocks as schematics, each made from a copy of the tree with the one change named. Settle figures are the change of the cycle-averaged Vout over the 2 us up to 6 us after the load change (two whole cycles at each end, scripts/converter.py, settle_change), the figure of the step_settle row. The model figures are from the model bench on the same day.

The model against the transistors
   The averaged model (model/transient.py) takes the compensator fitted at the corner, the stage's averaged equations in the mode that each cycle runs, and droop and overshoot as ideal switches of their currents on their trip and gate levels. Before droop's current was changed, with 0.15 uA and no release counterpart, the model and the transistor run at tt agreed on the step: 32.1 against 32.4 mV of deviation and 3.2 against 3.57 us back within 1%; and on the release: peak 1.2287 against 1.2301 V, low 1.1967 against 1.1975 V, back within 1% after 9.07 against 7.8 us (transistor release from the CI deck at tt, made during review). They disagree on the tail that follows. With droop's trips as the dividers set them (4.5 mV), the model's Vout moved 3.0 mV in the 2 us up to 6 us after the step at tt, against 8.7 mV in the transistor run. With the trips that the droop_trip and overshoot_trip benches measure at tt on a ramp of fb, delays included (8.3 and 11.0 mV), the model gives 3.6 mV, and at 0.31 uA -0.7, 2.4, 1.4 and -2.2 mV (tt, slow_hot, slow_cold, fast_cold) against 3.2, 14.1, 17.2 and -6.4 mV in the transistor runs below. The transistors stay in DCM for about 1.3 us after the step at slow_hot (mean inductor current 73 to 84 mA against the 125 mA load from 4.0 to 4.75 us), where the model leaves DCM sooner, and the tail that follows decays at about the rate of the first zero (55 kHz at tt, 2.9 us), as the closed-loop pole beside that zero would. The model therefore chose the direction of droop's current but not its value, and the runs below chose it.

Slow tail after the load step (step_settle, unmet)
   Each attempt changed only droop's sink pair (cells/droop.spice); its current is the droop_trip bench's at the corner. Vout figures are cycle averages: the last two cycles before the step, the lowest and highest cycle after it, and the settle figure, with vc's settle beside it.

   .. list-table::
      :header-rows: 1

      * - Sinks (current at tt)
        - Corner (current)
        - Before / low / high (V)
        - Settle, Vout / vc (mV)
        - CPU (s)
      * - 0.5u/32u (0.15 uA)
        - tt
        - 1.1998 / 1.1704 / 1.1980
        - 8.66 / 6.5
        - 656
      * - 0.7u/32u (0.21 uA)
        - tt
        - 1.1998 / 1.1707 / 1.2016
        - 6.48 / 9.5
        - 622
      * - 1u/32u (0.31 uA)
        - tt
        - 1.1998 / 1.1707 / 1.2067
        - 3.21 / 11.5
        - 637
      * - 1u/24u (0.42 uA)
        - tt
        - 1.1998 / 1.1704 / 1.2113
        - -0.99 / 16.3
        - 634
      * - 1u/16u (0.63 uA)
        - tt
        - 1.1998 / 1.1703 / 1.2203
        - -26.99 / -19.7
        - 665
      * - 1u/32u
        - slow_hot (0.35 uA)
        - 1.2010 / 1.1680 / 1.2063
        - 14.07 / 5.6
        - 678
      * - 1u/24u
        - slow_hot (0.47 uA)
        - 1.2010 / 1.1685 / 1.2105
        - 10.08 / 7.4
        - 693
      * - 1u/32u
        - slow_cold (0.20 uA)
        - 1.1976 / 1.1647 / 1.2003
        - 17.15 / -0.9
        - 884
      * - 1u/24u
        - slow_cold (0.27 uA)
        - 1.1976 / 1.1662 / 1.2041
        - 15.27 / 2.4
        - 897
      * - 1u/32u
        - fast_cold (0.29 uA)
        - 1.2006 / 1.1710 / 1.2089
        - -6.37 / 17.2
        - 888
      * - 1u/24u
        - fast_cold (0.38 uA)
        - 1.2006 / 1.1732 / 1.2137
        - -21.55 / 14.4
        - 893

   The CPU is the whole bench on one thread, with three to six such runs sharing the machine. The earlier runs at 0.15 uA, before overshoot was added, had given 8.6, 17.6, 16.4 and 1.4 mV (tt, slow_hot, slow_cold, fast_cold). More current shortens the climb of vc through DCM and leaves Vout above its setting instead, on the same slow tail, and the corners need opposite changes: slow_hot and slow_cold, where droop's current is also the lowest in proportion at slow_cold, still rise 10 to 17 mV with any current tried, while fast_cold falls 6 to 22 mV once the current passes 0.29 uA. The 0.42 uA run at tt reads -0.99 mV only because its 11 mV overshoot peaks between the two averaging windows; its vc still moved 16.3 mV. The sinks stay at 1u/32u, 0.31 uA at tt, which gives the least worst figure over the four corners (17.15 mV at slow_cold, against 17.6 mV at 0.15 uA) and halves the tail at tt. step_settle is unmet at every corner and stays in signoff/pending. What would meet it is a loop whose tail is short at the slow corners: a first zero well above 55 kHz, which the DCM margin at 10 mA does not allow with this network (third cut, phase margin), or a helper whose charge is set by the duty jump itself rather than by the time that fb spends below its copy. Neither was built.

   The converter bench stopped on a run that had not settled by its end, so an unsettled load_step gave no figure at all, and the locked step_deviation, step_recovery and vout_125ma rows with it. The end of load_step and release is now recorded for the step_settle row and the release rows to judge (settle_vout_mv, step_settle_mv, step_settle_vc_mv), and the settle before the step still stops the bench (tests/test_converter.py).

The release, and overshoot
   The model confirmed finding 21 of the design review: without a counterpart of droop, the release from 125 to 40 mA rose to 1.2287 V at tt and came back within 1% after 9.07 us. overshoot (cells/overshoot.spice, bench/overshoot_trip.sp) takes 0.52 uA out of the integrator while fb stands 11.0 mV above its 3 us copy and above 1.212 V. In the model the release then peaks at 1.2170, 1.2176, 1.2173 and 1.2161 V and is back within 1% after 2.9, 4.1, 4.1 and 2.2 us (tt, slow_hot, slow_cold, fast_cold). On the overshoot_trip bench at tt it takes 3.1e-9 uA with fb steady and on the return from a step (mismatch at most 3.26e-9 uA over 30 samples), its gate opens at 1.2120 V (1.2089 to 1.2148 V over the samples), it takes 0.527 uA (0.494 to 0.562 uA), draws 22.7 uA, and trips 11.0 mV above the copy with a sigma of 0.76 mV. The transistor runs did not follow the model (README, load release): with 0.52 uA the release peaked at 1.2245, 1.2254, 1.2265 and 1.2221 V (tt, slow_hot, slow_cold, fast_cold), fell to 1.1783, 1.1756, 1.1847 and 1.1826 V, and came back within 1% after 8.06, 9.01, 5.02 and 7.18 us. After the release the inductor current stays near 72 mA for about 1 us at tt while vc falls from 0.88 V, and while the cycle-averaged Vout stands above overshoot's 1.212 V gate (about 4.0 to 5.9 us; overshoot's own state was not recorded) vc falls on to 0.675 V, below the 40 mA level of about 0.75 V, so the switches idle and Vout falls below its setting. A third attempt at 0.83 uA lowered the peak to 1.2241 and 1.2245 V (tt, slow_hot), still over 1.224 V, and took the dip to 1.1711 and 1.1655 V, so the cell stays at 0.52 uA and release_peak stays unmet (signoff/pending, release_run). As after the step, the large-signal loop through the CCM to DCM change is slower and less damped in the transistors than in the model, and the same loop change would serve both.

Runs cut to their settle windows
   Once the converter benches judged the cycle-averaged Vout over two whole cycles, in place of the raw ripple, each run needs only the settle span after its start or its load change. convert went from 5.5 to 4.5 us, light_load from 5.5 to 4.0 us, load_step from 16 to 9.5 us with the step at 3.5 us, and the release from 18 to 16.5 us with the release at 4.5 us: with the release at 3.5 us the 125 mA start at slow_cold still moved 3.55 mV in the 2 us before it, and the bench stopped there. load_step at tt took 1,373 s of CPU in the CI run of 0321664 and 637 s with the cut (0.31 uA run above, on a shared machine); in the clean-clone CI of f17df60 load_step took 658 to 909 s at the corners and 682 to 815 s in the samples, against 1,277 to 1,692 s and 1,359 to 1,449 s in the CI of 0321664, convert 372 to 502 s against 504 to 696 s and light_load 518 to 660 s against 712 to 1,001 s, and the whole CI 257 against 469 CPU minutes (README, CPU time). Every converter run is still over 4 minutes. The first runs from the averaged start stay: the model's averaged duty was the start of the first attempt at the DCM settle (second cut, settle before the step) and left Vout moving 2.3 mV before the step, because the modulator's delay and the switching edges do not scale with the on-time, so the model's state cannot remove a first run.

The mode at 100 mA
   The model's boundary with the zcd's let-go (101 mA at tt) puts 100 mA in DCM at tt and fast_cold, where the phase margin would read 93 and 87 deg, while in the CI run of f17df60 none of the PMOS turn-ons of convert's 100 mA run at any corner came after an early NMOS turn-off (dcm_cycles_pct 0): with the switches at the rated lengths the zcd no longer lets go before the clock at 100 mA. convert now hands its run's mode to the model, which gives 52.9, 57.0, 54.4 and 46.8 deg at 100 mA in CCM (model_phase_margin_100ma_deg; tt, slow_hot, slow_cold, fast_cold), and the model bench, which has no run, prints the mode that the boundary gives (dcm_100ma, with dcm_100ma_from_run 0).

Sixth cut: power-up from a static vref
--------------------------------------

vref now stands at 0.6 V from power-up. por's lockout compares avin with vref, softstart ramps the loop's target and skips the clock's set below the ramp valley, and pgood watches fb. The runs below are `signoff sim` runs of 2026-12-25: block benches on schematics (the startup bench with the core extracted), at the four corners and, from runs/extra.toml, at the three crossings, and converter benches with the core extracted.

Lockout that moved with the passives
   The first lockout compared a fraction of avin with a PMOS Vsg at a current of (avin - Vgs)/R, and rppd moves that current against the transistors. It released at 2.68 V at ff_hot_low and 2.61 V at ff_wcs_cold and never at ss_bcs_hot, where VIN stops at 3.0 V (design review, finding 29). The lockout now compares an rppd tap of avin with vref on a PMOS pair, biased from ib_droop like overshoot. Only the ratio of one rppd enters, so the trip holds over process and temperature, and the pair's offset reaches avin multiplied by 4.75. The tap is 0.2105 of avin while uv is high and 0.2263 once xsw opens, which puts the static trips at 2.85 and 2.65 V. While bias_ok is low the comparator has no tail current, so its output is held at undervoltage and the count is held empty as before.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Rise, 100 us ramp (V)
        - Fall on the dip (V)
        - Rise after the dip (V)
        - Hysteresis (V)
        - Release delay (us)
        - por current (uA)
      * - tt
        - 2.8628
        - 2.6294
        - 2.8673
        - 0.2380
        - 1.11
        - 10.18
      * - slow_hot
        - 2.8618
        - 2.6346
        - 2.8620
        - 0.2274
        - 1.39
        - 10.48
      * - slow_cold
        - 2.8655
        - 2.6318
        - 2.8658
        - 0.2340
        - 1.37
        - 7.31
      * - fast_cold
        - 2.8631
        - 2.6248
        - 2.8714
        - 0.2466
        - 0.88
        - 10.29
      * - ff_hot_low
        - 2.8600
        - 2.6354
        - 2.8604
        - 0.2251
        - 1.09
        - 11.63
      * - ss_bcs_hot
        - 2.8574
        - 2.6373
        - 2.8573
        - 0.2200
        - 0.93
        - 14.66
      * - ff_wcs_cold
        - 2.8678
        - 2.6204
        - 2.8769
        - 0.2565
        - 1.22
        - 7.58

   The trips sit 10 to 25 mV outside the static ones because the divider and the comparator lag the ramp, most at the 3.6 V corners, where the dip falls at 60 mV/us. The release delay is still set by the clock count on the fast ramp; on the slow ramp por releases about 4 us before VIN reaches 3.0 V. por's current follows ib_droop, from 7.3 uA at the cold corners to 14.7 uA at ss_bcs_hot.

   Over 8 mismatch samples at tt (`signoff sim signoff/bodrail.toml startup --samples 8`) the rise on the 100 us ramp spread from 2.8557 to 2.8669 V with a sigma of 3.9 mV, the fall on the dip from 2.6223 to 2.6311 V (sigma 3.1 mV) and the hysteresis from 0.2382 to 0.2413 V. That sigma is about 0.8 mV at the comparator's input, close to the 1 mV expected from the pair and load areas, and the resistors' own mismatch adds little.

vc hold that let go at ff_wcs_cold
   While por is low, softstart holds vc near 0.53 V with a class-A amplifier whose PMOS load must source what ota_fc sinks from vc, up to about 40 uA in a restart with Vout still up and ss empty. With a 60 uA load the hold fell to -0.41 V at ff_wcs_cold, where the reference current is lowest. The load is now 80 uA, which holds 0.524 V with 40 uA either way at every corner and crossing, but makes softstart draw 61 to 146 uA while por is low against about 30 uA planned (pending list). A class-AB output stage was not tried.

Soft-start taps 1% under vref
   The amplifier that forces vref across the tap string leaves it about 1% low through its systematic offset, so the hold sits at 0.524 V and the skip thresholds at 0.554 and 0.563 V instead of 0.53 and 0.565 V. These still lie under the ramp valley (0.579 to 0.607 V), so it was left.

A bottom plate on avin passes a bench with a steady supply
   With the soft-start capacitor's bottom plate on avin, a slip that a layout could make, the ramp, the hand-over and the hold are all unchanged while avin is steady, and every other row of the softstart bench holds in the patched copy at tt. The bench therefore steps avin by 0.2 V during the ramp and reads the jump of ss (softstart_line, 5 mV), which the planted fault softstart_plate fails at 197 mV.

pgood's first operating point at ff_wcs_cold
   pgood's filter and Schmitt trigger have two stable states, and at ff_wcs_cold the bench's first operating point did not converge. The bench now sets the latched nodes with .nodeset lines, and the converter benches hold or set the same nodes (scripts/converter.py, HOLD and NODESET).

Time step collapse at pgood's Schmitt edge
   At fast_cold, ff_hot_low, ff_wcs_cold and one mismatch sample at tt, ngspice's time step collapsed on vref when the Schmitt trigger flipped, because the bench drove vref from an ideal source with nothing else on the net. The bench now puts 2 pF on vref for the gates of the other blocks on it, and every run completed.

Converter operating point with the new cells
   The first light_load and convert runs with softstart and pgood in the top cell spent more than 4 minutes on the held operating point and fell back to ngspice's transient operating point, which the converter script takes as a failure. The held start now also holds ss at avin, skip low and pgood's filter capacitor charged, and sets the other latched nodes of softstart and pgood, and the operating point converges in seconds again.

Vout ran ahead of the soft start
   In the first power-up runs at tt (VIN stepped to 3.3 V, 12 and 120 Ohm), Vout rose at about 35 mV/us while 2 ss rose at 28.6 mV/us, and 12 us after the release it stood at 0.428 V against 0.370 V, with vc climbing from 0.65 to 0.69 V and a pulse on every clock. ota_fc itself followed ss (a DC sweep with ss at 0.2 V balanced at inn = 0.200 V). A block run of the compensator with droop, overshoot and softstart on a ramped fb showed the cause: droop's act was high until fb reached about 0.5 V, because its trip pair, whose inputs sit at fb, leaves its input range near 0 V and reads tripped, and droop's gate is open everywhere below 1.182 V. droop then drove its 0.31 uA across C1 and lifted vc by 0.3 V. droop now has an enable, and the top cell gives it pgood, so it acts only once the output is in regulation.

Skipped clocks in steady DCM
   light_load now prints the share of clock edges at which skip was high (skipped_cycles_pct, row skip_steady). In the first light_load run at tt with the top cell wired, skip never rose above 0.22 V.

Floating hold output in the held operating point
   The first clean-clone CI run with the new cells stalled in the held operating point of one load_step mismatch sample (trim code 5), where dynamic gmin stepping failed. While por is high, softstart's hold output stage has no bias, so its output node ho floated between off devices. The same deck with ho held at 0 V converged at once. ho is now pulled to agnd while the hold is off, and the converter benches hold it at 0 V as well.

vc wound down in the restart
   In the restart at tt (VIN dipped to 2.0 V with 12 Ohm, make powerup), Vout had fallen to 0.79 V by the release, so ss started well below inn. softstart's hold lets go of vc at the release, ota_fc then pulled vc down to 0.03 V, and when 2 ss caught up with Vout near 0.38 V, vc needed about 3 us to climb back to the valley. Vout fell 110 mV behind 2 ss and then caught up with the inductor 126 mA above the load, under the 150 mA planned, so the restart stayed soft. Holding vc at the valley until ss has reached inn would remove the lag; it is not built (pending list, restart).

The first gate figure of the restart
   The restart's first reading of the gates while por was low gave 2.01 V, from a PMOS pulse that was under way when por_n fell and ended 3.1 ns later. The gates are now judged from 20 ns after por_n falls.

Held operating point that flips on small changes
   The clean-clone CI of 1081505 failed: the held operating point of load_step at tt and of two mismatch samples fell back to ngspice's transient operating point, with ho held at 0 V beside its new pull-down. The same decks without that hold converged at once (load_step at every corner and six of the samples, and light_load at every corner), but without it convert's decks at slow_hot and slow_cold failed, where the CI had passed with it. The converter script now tries the start without the extra hold first and with it after a failure (OP_RETRIES). With the retry, convert's operating points at slow_hot and slow_cold converged at the second try, after the first had spent about 4 minutes of CPU failing, and load_step's at tt at the first (`signoff sim`, 2026-12-25, extracted core). The three runs met their rows, except step_settle (3.22 mV at tt, pending list), and took 749, 872 and 890 s of CPU. The retry has not yet run in a whole CI run.

Power PMOS on during the supply ramp at slow_cold
   At slow_cold, on a VIN ramp of about 10 us, the power PMOS turns on once before por releases (README, start-up). The cause: the drivers are supplied from pvin, while avin lags pvin behind the board's 4.7 Ohm and 1 uF, so deadtime cannot yet drive dp, which floats, and the high-side driver resolves a floating dp towards gp low. por acts on the logic in the avin domain, and nothing in the pvin domain holds gp at pvin while avin is that low. No fix is built, so powerup_light_switches and powerup_heavy_switches stay open at slow_cold (signoff/pending, powerup). A fix would have to hold dp low, or gp at pvin, from the pvin domain until avin can drive deadtime. For example, a weak pull-down on dp that deadtime overrides.

Uneven trim steps in the layout
   The trim steps are uneven on the extracted core, while on the schematic the three bits weigh 1, 2 and 4. In the layout the bottom-plate nets of the switched units couple to each other, so a unit that a set bit takes out stays partly in circuit through its neighbour. The trim search already runs a neighbouring code next to its first guess and keeps the one nearer 4 MHz. The layout is unchanged.
