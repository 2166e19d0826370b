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
