# bodrail

bodrail is a synchronous buck regulator that converts a 3.0 to 3.6 V supply to 1.2 V at up to 125 mA, switching at 4 MHz, for the SerDes and core rail of an optical-transceiver chip. It is built in IHP SG13G2 with the thick-oxide sg13_hv devices only, and every circuit is a hand-written ngspice netlist at transistor level.

The loop is voltage mode. A PMOS beta multiplier on one rppd resistor biases every OTA, and every OTA has a PMOS input pair, so each OTA's Gm is k/R. The sawtooth comes from an OTA-C integrator whose Gm/C sets the period, so the switching frequency holds over temperature, and a 3-bit trim of the integrator capacitor takes out the process spread of rppd and cap_cmim. A folded-cascode error OTA with a type-III network compares half of Vout with the host's 0.6 V reference. Its output vc is compared with the ramp, and the PWM pulse drives a PMOS high-side and an NMOS low-side switch through a non-overlap cell and tapered drivers, all at the lengths for which the kit rates its hv gates at 3.3 V. The NMOS turns on as soon as sw has fallen after the PMOS turn-off, without waiting for the PMOS gate. A zero-current comparator turns the NMOS off at light load, so the converter runs in DCM at a fixed frequency, and ring_damper joins sw to the output through a resistor near the ring's impedance while both switches are held off in the DCM idle. A droop detector drives a small current across the integrator capacitor on a fast undershoot, and overshoot, its counterpart, takes one out on a fast rise above 1.212 V. por holds the switch logic off until the reference and the clock are up and avin is above its lockout, which compares a tap of avin with vref. After the release, softstart ramps the loop's target from 0 V to vref in about 40 us, and the clock's set is skipped while vc lies below the ramp valley, so the first pulses into an empty output stay small. pgood rises once the soft start has passed vref and fb is within 5% of its setting.

```
 vref ──►┌─────────────┐ vc  ┌──────────┐ rst ┌─────────┐ ┌──────────┐ gp ┌────────┐
 fb ──┬─►│ compensator │────►│ pwm_comp │────►│pwm_latch├►│ deadtime │───►│ driver │──► power_stage ──► sw
      │  │  + ota_fc   │◄─┐  └──────────┘     └─────────┘ │ zc_latch │ gn │ (pvin) │     (PMOS, NMOS)
      │  └─────────────┘  │ boost  ▲ ramp    set ▲  ▲ hold └──────────┘───►└────────┘
      └──► droop/overshoot┘        │             │  │          ▲ zc
 ┌──────────────── core ───────────┴─────────────┘  │      zcd ◄── sw, pgnd
 │ bias_beta (rppd) ──► sawtooth: Schmitt + integrator, ftrim[2:0]
 └──► bias currents to every block, bias_ok ──► por ─┴──► softstart ──► ota_fc (second + input), skip ──► pwm_latch
                       ring_damper: sw ── rppd ── fb while both switches are held off in DCM
                       pgood: fb window against vref, once ss has passed vref and por has released
```

The inductor (1 uH, 50 mOhm) and the output capacitor (2.2 uF, 10 mOhm) are off chip. doc/ holds the datasheet (doc/datasheet.rst) with its curves, the port note that lists the changes from the published OTA-R design (doc/port_note.rst), the design review and the design notes.

## Ports

| Port | Direction | Description |
|---|---|---|
| pvin | supply | Power stage and gate-driver supply, 3.0 to 3.6 V |
| avin | supply | Controller supply, from the same source as pvin on the board |
| pgnd | ground | Power ground |
| agnd | ground | Controller ground, joined to pgnd at the board |
| sw | output | Switch node to the inductor |
| fb | input | Output sense, the top of the on-chip divider. ring_damper returns its current here in the DCM idle (a few mA for a few ns) |
| vref | input | 0.6 V reference from the host, static from power-up. The gates of ota_fc, softstart, por, pgood and the sawtooth's buffer are its only load |
| ftrim0 to ftrim2 | input | Frequency trim code, static avin or agnd levels, set once per die |
| pgood | output | High about 5 us after por has released, the soft start has passed vref and fb has risen above 95% of its setting (1.14 V); low at once on lockout and about 5 us after fb falls below 90% (1.08 V). avin-level CMOS |

## Start-up

vref stands at 0.6 V from power-up, as the specification's bench supplies it, and bodrail starts by itself as VIN rises. bias_beta starts and raises bias_ok, the sawtooth runs (its thresholds are fractions of 2.5 vref), and por counts clock pulses while avin is above its lockout. The lockout compares an rppd tap of avin with vref, so it rises at 4.75 vref (2.85 V) and falls at 4.42 vref (2.65 V). Until por releases, the switch logic holds both switches off once avin can drive it, the soft-start capacitor is held empty and softstart holds vc at about 0.524 V, just under the ramp valley. At slow_cold, on a VIN ramp of about 10 us, the high-side driver, already supplied from pvin while avin lags behind the board's 4.7 Ohm and 1 uF, turns the power PMOS on once during the ramp, before por releases.

After the release, softstart charges its 3.4 pF capacitor with 1/20 of vref over a 600 kOhm rppd string, so ss reaches vref in 20 RC, about 43 us at tt. ss drives a second PMOS beside ota_fc's non-inverting input, and the lower of ss and vref sets the loop's target, so Vout follows 2 ss from the first cycle and the integrator never winds up. pwm_latch's reset blank makes a pulse on every clock, which into an empty output would drive the inductor to about 240 mA, so the clock's set is skipped while a 20 ns copy of vc lies below about 0.56 V. Once ss has passed vref and fb has stood above 1.14 V for about 5 us, pgood rises. droop waits for pgood, because its trip pair reads tripped at the low fb of the soft start. A dip of avin below the lockout turns both switches off, drops pgood and empties the capacitor, so the next start is soft as well.

The power-up as the specification's bench gives it (`make powerup`: VIN from 0 V to its corner value in 10 us, vref static at 0.6 V from the start, a 120 or 12 Ohm load, every node discharged) ran to the end at tt on 2026-12-25 (extracted core, the other blocks as schematics, before the pull-down on softstart's idle hold output was added). avin follows VIN through the board's 4.7 Ohm and 1 uF, so por releases at 15.9 us. Every row of the configuration is met at tt. At slow_cold the PMOS turn-on in the supply ramp (above) fails the gate-drive rows before the release, powerup_light_switches and powerup_heavy_switches. The run that showed it (the same ramp at slow_cold, extracted core, the other blocks as schematics) had a current sink for its load, which drew nothing with the output still near 0 V, where a 120 or 12 Ohm load draws almost nothing either. The runs at slow_hot and fast_cold were stopped part-way so that CI could finish in the same session, and have no figures (signoff/pending, powerup).

| Figure (make powerup, tt, extracted core) | Limit | 120 Ohm | 12 Ohm |
|---|---|---|---|
| por release after VIN starts (us) |  | 15.86 | 15.86 |
| Release to Vout's 1 us mean at 1.188 V (us) | 30 to 60 | 51.0 | 54.0 |
| Highest Vout after the release (V) | at most 1.224 | 1.2031 | 1.2031 |
| Largest fall of the 1 us mean of Vout (mV) | at most 10 | 2.46 | 0.67 |
| Inductor peak (mA) |  | 149 | 222 |
| Inductor peak above the load (mA) | at most 150 | 138.6 | 121.8 |
| pgood after VIN starts (us) | at most 85 | 66.0 | 67.0 |
| Vout's 1 us mean when pgood rises (V) | at least 1.14 | 1.1833 | 1.1797 |
| Largest gate drive before the release (V) | at most 0.5 | 0.172 | 0.172 |
| Vout at the end of the run (V) | 1.176 to 1.224 | 1.2001 | 1.2010 |
| Largest VDS after the release (V) |  | 4.29 | 4.42 |
| CPU (s) |  | 6,728 | 6,032 |

The restart (VIN dipped to 2.0 V and back at tt with 12 Ohm, same day) is soft. por fell at 7.4 us and released at 16.3 us, both switches stayed off in between (the PMOS pulse under way when por fell ended 3.1 ns later), the inductor peaked 126 mA above the load and Vout peaked at 1.135 V. The 68 us run ended with Vout at 1.12 V, still climbing along the ramp, so its end figure is missing (the bench now runs 85 us). After the release vc fell to 0.03 V and Vout lagged 2 ss by up to 110 mV before it caught up (signoff/pending, restart).

![power-up at tt](doc/powerup.png)

## Results

The core is simulated from its extracted netlist in every bench that uses it (convert, light_load, load_step, model, startup, sawtooth and gm_drift); the other blocks are schematics. Every row comes from the clean-clone .ci/run of commit f17df60 on 2026-12-25 (`signoff run signoff/bodrail.toml`, verdict SIGNOFF OPEN: every locked row met, the project's step_settle rows missed and listed in signoff/pending, and the three planted faults caught; signoff/core.toml SIGNOFF PASS). loop_phase_margin is the least margin of the averaged loop over 10, 40, 100 and 125 mA (model), and model_agreement the difference between the model's Vout at 100 mA and the transistor run of the same convert bench. A blank cell is a corner that the row does not take. Rows below the stretch rows are the project's own, from the block budgets of the plan.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| regulation_tt | 1.176 to 1.224 V | 1.2020 |  |  |  |
| regulation | 1.176 to 1.224 V | 1.2020 | 1.1997 | 1.1978 | 1.2005 |
| vout_40ma | 1.176 to 1.224 V | 1.2003 | 1.2016 | 1.1977 | 1.2005 |
| vout_125ma | 1.176 to 1.224 V | 1.2058 | 1.2052 | 1.1978 | 1.2039 |
| vout_40ma_mismatch | 1.176 to 1.224 V | 1.1971 to 1.2019 over 8 samples |  |  |  |
| vout_125ma_mismatch | 1.176 to 1.224 V | 1.2009 to 1.2093 over 8 samples |  |  |  |
| efficiency | at least 70 % | 91.22 | 90.58 | 92.42 | 90.98 |
| switching_frequency | 3.2 to 4.8 MHz | 3.927 | 3.946 | 3.991 | 4.058 |
| gm_drift | at most 500 ppm/C | 64.95 | 96.24 |  | 83.99 |
| step_deviation | at most 60 mV | 31.18 | 35.40 | 34.60 | 31.43 |
| step_recovery | at most 20 us | 3.29 | 3.76 | 3.71 | 2.81 |
| reverse_current | at most 30 mA | 3.91 | 4.84 | 5.20 | 2.04 |
| controller_current | at most 1 mA | 0.666 |  |  |  |
| error_ota_offset | at most 1.5 mV | sigma 0.853 over 30 samples |  |  |  |
| bias_startup | at least 1 uA | 10.09 | 11.15 | 6.89 | 9.10 |
| loop_phase_margin | at least 45 deg | 51.16 | 53.44 | 52.08 | 46.77 |
| model_agreement | at most 6 mV | 1.82 | 0.44 | 2.26 | 0.30 |
| gm_drift_stretch (stretch) | at most 150 ppm/C | 64.95 | 96.24 |  | 83.99 |
| efficiency_stretch (stretch) | at least 80 % | 91.22 |  |  |  |
| step_settle | at most 2 mV | 3.21 | 14.07 | 17.15 | 6.37 |
| step_settle_mismatch | at most 2 mV | 0.14 to 12.77 over 8 samples |  |  |  |
| pwm_delay_low | at most 10 ns | 7.27 | 7.14 | 9.02 | 6.94 |
| pwm_delay_high | at most 10 ns | 7.40 | 7.76 | 9.37 | 6.93 |
| min_on_time | at most 20 ns | 12.59 | 16.32 | 14.70 | 9.85 |
| dead_time_rise | 1 to 10 ns | 1.99 | 2.93 | 2.03 | 1.42 |
| dead_time_fall | 1 to 10 ns | 1.49 | 1.89 | 1.47 | 1.24 |
| sw_undershoot_fast | at most 1.5 ns | 0.91 |  |  | 0.67 |
| sw_undershoot_slow | at most 3 ns |  | 1.30 | 0.98 |  |
| gate_edge_pmos | at most 2 ns | 0.78 | 1.04 | 0.76 | 0.63 |
| gate_edge_nmos | at most 2 ns | 0.71 | 0.92 | 0.73 | 0.56 |
| zcd_trip | 15 to 20 mA | 17.77 | 16.83 | 16.33 | 18.78 |
| zcd_turn_off | at most 30 ns | 9.59 | 10.39 | 10.20 | 8.70 |
| zcd_reverse_peak | at most 30 mA | 4.87 | 4.83 | 5.21 | 4.86 |
| damper_off_while_switching | at most 10 uA | 1.53 | 1.00 | 1.25 | 2.28 |
| damper_lead | at least 1 ns | 6.60 | 6.43 | 6.50 | 6.70 |
| ring_peak | at most 0.3 V | 0.017 | 0.055 | 0.038 | 0.004 |
| damper_loss | at most 0.5 mW | 0.158 | 0.129 | 0.135 | 0.201 |
| error_ota_gain | at least 60 dB | 81.41 | 80.85 | 82.34 | 81.82 |
| error_ota_swing_low | at most 0.4 V | 0.325 | 0.375 | 0.25 | 0.275 |
| saw_reset | at most 10 ns | 6.87 | 7.88 | 8.14 | 6.36 |
| droop_trip_mv | 4 to 12 mV | 8.29 | 7.67 | 8.94 | 8.91 |
| droop_trip_mv_mismatch | 4 to 12 mV | 7.09 to 9.47 over 30 samples |  |  |  |
| droop_offset | sigma at most 1.5 mV | sigma 0.671 over 30 samples |  |  |  |
| droop_gate | 1.176 to 1.188 V | 1.1821 | 1.1820 | 1.1820 | 1.1822 |
| droop_gate_mismatch | 1.176 to 1.188 V | 1.180 to 1.184 over 30 samples |  |  |  |
| droop_steady | at most 0.1 uA | 9.5e-05 | 3.7e-04 | 1.6e-04 | 5.8e-05 |
| droop_steady_mismatch | at most 0.1 uA | 8.0e-05 to 2.3e-04 over 30 samples |  |  |  |
| droop_release | at most 0.1 uA | 1.5e-05 | 2.6e-05 | 1.2e-05 | 1.1e-05 |
| droop_release_mismatch | at most 0.1 uA | 1.3e-05 to 1.9e-05 over 30 samples |  |  |  |
| droop_supply | at most 50 uA | 42.8 | 47.4 | 29.0 | 39.7 |
| overshoot_steady | at most 0.1 uA | 3.0e-09 | 1.8e-07 | 9.6e-10 | 9.7e-10 |
| overshoot_steady_mismatch | at most 0.1 uA | 2.9e-09 to 3.3e-09 over 30 samples |  |  |  |
| overshoot_gate | 1.206 to 1.218 V | 1.2120 | 1.2114 | 1.2124 | 1.2123 |
| overshoot_gate_mismatch | 1.206 to 1.218 V | 1.209 to 1.215 over 30 samples |  |  |  |
| overshoot_current | 0.3 to 0.7 uA | 0.527 | 0.586 | 0.355 | 0.488 |
| overshoot_supply | at most 40 uA | 22.7 | 25.1 | 15.4 | 21.2 |
| por_release | 2.7 to 3.0 V | 2.886 | 2.955 | 2.949 | 2.767 |
| por_release_delay | at most 10 us | 1.11 | 1.39 | 1.37 | 0.88 |
| por_dip_fall | 2.45 to 2.75 V | 2.613 | 2.673 | 2.693 | 2.504 |

signoff/core.toml passed (SIGNOFF PASS) with DRC, LVS, the extraction and gm_drift_extracted at 64.95, 96.24 and 83.99 ppm/C (tt, slow_hot, fast_cold).

The switches and drivers sit at the rated lengths, but the power devices still see more than the 3.3 V at which the kit rates the hv devices. At VIN above 3.3 V every device with the supply across it or on its gate is above the rating, which the specification's own VIN range causes. What the design adds is the excursion of sw outside the rails. sw still falls to about -1.1 V before the NMOS takes the current after the PMOS turn-off, but it now spends at most 1.3 ns below -0.5 V, and the ring in the DCM idle is gone. The table gives the largest values over the last 2 us of each converter run of the same CI run, taken over the power switches and the series PMOS of ring_damper, and the part of each above VIN at that instant.

| Figure (CI, extracted core) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| VIN (V) | 3.3 | 3.0 | 3.0 | 3.6 |
| Largest VDS at 100 mA (V) | 4.38 | 4.08 | 4.10 | 4.65 |
| of which above VIN (V) | 1.08 | 1.08 | 1.10 | 1.05 |
| Largest VGD at 100 mA (V) | 4.16 | 3.96 | 3.86 | 4.46 |
| of which above VIN (V) | 0.86 | 0.96 | 0.86 | 0.86 |
| Largest VDS at 10 mA (V) | 4.06 | 3.76 | 3.81 | 4.37 |
| of which above VIN (V) | 0.76 | 0.76 | 0.81 | 0.77 |
| Gate and driver outputs beyond the rails (V) | 0.08 | 0.10 | 0.07 | 0.06 |
| sw below -0.5 V after the PMOS turn-off, 100 mA (ns) | 0.90 | 1.28 | 0.96 | 0.66 |
| sw below -0.5 V after the PMOS turn-off, 10 mA (ns) | 0.66 | 1.02 | 0.74 | 0.47 |
| sw ring 30 ns after the zcd turn-off, 10 mA (V) | 0.020 | 0.057 | 0.041 | 0.007 |
| ring_damper loss in its switch and resistor, 10 mA (pJ a cycle) | 12.8 | 12.4 | 14.4 | 14.7 |

The gate and driver row is the largest of the power gates' VGS and the final drivers' outputs beyond pvin or pgnd. The damper's gate drive, about 30 pJ a cycle on the ring_damper bench, is part of the controller current.

### Loop model

The model bench fits the compensator's AC run at each corner and computes the averaged loop (model/). The convert bench runs the same model before its converter run, which gives model_agreement. Their figures in the same CI run:

| Figure (model) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Phase margin at 10 / 40 / 125 mA (deg) | 51.2 / 73.3 / 52.9 | 53.4 / 76.7 / 57.0 | 52.1 / 74.8 / 54.4 | 47.8 / 68.5 / 46.8 |
| Mode boundary with the zcd's let-go (mA) | 101.1 | 94.7 | 93.8 | 102.3 |
| Phase margin at 100 mA, mode from the boundary (deg) | 93.1 (DCM) | 57.0 (CCM) | 54.4 (CCM) | 86.9 (DCM) |
| Phase margin at 100 mA, mode of convert's run (deg) | 52.9 (CCM) | 57.0 (CCM) | 54.4 (CCM) | 46.8 (CCM) |
| Crossover at 10 / 125 mA (kHz) | 44.2 / 470 | 38.0 / 498 | 37.6 / 483 | 50.6 / 441 |
| Vout at 100 mA, model / transistors (V) | 1.2002 / 1.2020 | 1.2001 / 1.1997 | 1.2001 / 1.1978 | 1.2002 / 1.2005 |
| Step 40 to 125 mA: deviation (mV) / back in 1% (us) / settle (mV) | 29.1 / 2.51 / -0.66 | 31.1 / 2.88 / 2.40 | 31.1 / 2.78 / 1.39 | 27.2 / 2.18 / -2.24 |
| Release 125 to 40 mA: peak / low (V) / back in 1% (us) | 1.2170 / 1.1974 / 2.92 | 1.2176 / 1.1978 / 4.05 | 1.2173 / 1.1979 / 4.06 | 1.2161 / 1.1971 / 2.24 |
| Output noise at 100 mA, 10 Hz to 2 MHz (uV rms, estimate) | 40 (DCM) | 66 | 52 | 35 (DCM) |
| Sawtooth drift, -40 to 105 C (ppm/C) | 130 | 92 | 92 | 184 |

The model bench has no transistor run, so it takes each load's mode from the boundary and prints it (dcm_10ma to dcm_125ma, with dcm_*_from_run at 0). convert's 100 mA run had no DCM cycle at any corner (dcm_cycles_pct 0), so the model that convert runs takes 100 mA as CCM and prints that mode and its margin (model_dcm_100ma, model_phase_margin_100ma_deg); the loop_phase_margin row is the least margin of the model bench over its four loads. The step and release are the averaged converter in time (model/transient.py), with droop and overshoot at their cells' currents and their trips as measured at tt; the settle is the change of the averaged Vout over the 2 us up to 6 us after the load change. The transistor runs of the same CI settled far worse after the step (3.21, 14.07, 17.15 and 6.37 mV, step_settle), and the release runs outside CI peaked 6 to 9 mV higher (load release below): the model leaves DCM sooner after the step and is better damped through the mode changes than the transistors (design notes, the model against the transistors). The noise is an estimate from the compensator's .noise carried through the loop, since ngspice has no periodic noise analysis; at tt and fast_cold it is taken in DCM, as the boundary gives there. The rppd resistors give 1.0 to 1.3% of the compensator's noise power. The Bode plot and the frequency against temperature are in the datasheet.

The efficiency sweep at tt (`make efficiency`, extracted core, 2026-12-24, switching stage at rated lengths with ring_damper) gave 64.10, 80.64, 85.96, 89.90, 91.32 and 91.74% at 10, 25, 40, 70, 100 and 125 mA, with Vout between 1.1991 and 1.2020 V. The same sweep with the switches and drivers at minimum length had given 70.91, 84.95, 88.92, 91.69, 92.54 and 92.73%. The rated lengths cost 1.2 points at 100 mA and 6.8 points at 10 mA, where the larger gates' drive (94 pF against 53 pF at tt on the deadtime bench, 1.8 mW more at 4 MHz) weighs most against 12 mW out.

### Load release

The 125 to 40 mA release with overshoot at 0.52 uA and droop at 0.31 uA (`make release`, extracted core, `signoff sim` of 2026-12-24 from a copy of the tree with this network; tt, slow_hot and fast_cold with the release at 3.5 us and a 15.5 us run, slow_cold with the release at 4.5 us and a 16.5 us run, as the bench now runs, after its first run at slow_cold still moved 3.55 mV before a release at 3.5 us). Peak and low are of the raw Vout; back within 1% is the time after which Vout stays within 1% of its mean over the last 2 us; the settle is the change of the cycle-averaged Vout over the last 2 us.

| Figure (release, extracted core) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Vout at 125 mA before (V) | 1.2006 | 1.2007 | 1.1987 | 1.2008 |
| Peak after the release (V), at most 1.224 | 1.2245 (missed) | 1.2254 (missed) | 1.2265 (missed) | 1.2221 |
| Lowest after the peak (V) | 1.1783 | 1.1756 | 1.1847 | 1.1826 |
| Back within 1% (us), at most 20 | 8.06 | 9.01 | 5.02 | 7.18 |
| Vout at the end, 12 us after (V) | 1.2035 | 1.2066 | 1.1880 | 1.1987 |
| Settle over the last 2 us (mV) | 4.23 | 7.42 | 2.74 | 3.88 |
| CPU (s) | 1,168 | 1,118 | 1,297 | 1,485 |

Every run comes back within 1% well inside 20 us, but every peak except fast_cold's is over 1.224 V by 0.5 to 2.5 mV, and the loop then falls 15 to 24 mV below its setting before it climbs back, so no run has settled 12 us after the release. Without overshoot the release had peaked at 1.2301 V at tt (a run of the CI deck made during review) and 1.2324 V at slow_hot with the second cut's compensator, and with 0.83 uA it peaked at 1.2241 and 1.2245 V (tt, slow_hot) but fell to 1.1711 and 1.1655 V. The release was not run over mismatch. The runs and the causes are in the design notes (the release, and overshoot); release_run in signoff/pending holds what is unmet.

### Crossings

`make crossings` runs each block bench once at ff_hot_low (ff, 3.0 V, 105 C), ss_bcs_hot (ss with best-case passives, 3.0 V, 105 C) and ff_wcs_cold (ff with worst-case passives, 3.6 V, -40 C). Runs of 2026-12-23, except the dead-time, zcd and ring_damper rows, which were run again on 2026-12-24 with the switching stage at rated lengths (`signoff sim runs/extra.toml zcd deadtime ring_damper`, schematic), and the por, lockout, softstart and pgood rows, which come from the startup, softstart and pgood benches on 2026-12-25 (`signoff sim runs/extra.toml startup softstart pgood`, schematic, the startup bench with the core extracted); the misses are listed in signoff/pending. softstart's supply while por is low is the project's own budget of about 30 uA, missed at every corner as well.

| Figure | ff_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|
| gm_drift (ppm/C) | 87.1 | 161.0 | 105.7 |
| Sawtooth at code 4 (MHz) | 3.96 | 4.63 | 3.50 |
| Sawtooth reset (ns) | 6.64 | 7.37 | 6.33 |
| Reference current after the ramps (uA) | 12.09 | 16.12 | 6.47 |
| por release on the 100 us ramp (V) | 2.860 | 2.857 | 2.868 |
| pwm_comp delay, 0.55 / 0.9 V (ns) | 6.19 / 6.36 | 5.34 / 6.12 | 8.87 / 8.85 |
| Minimum on-time (ns) | 13.3 | 11.4 | 14.3 |
| Dead time, rise / fall (ns) | 2.45 / 1.68 | 2.88 / 1.87 | 1.44 / 1.25 |
| sw below -0.5 V after the PMOS turn-off (ns) | 1.07 | 1.28 | 0.68 |
| Gate edges, PMOS / NMOS (ns) | 0.90 / 0.79 | 1.03 / 0.92 | 0.63 / 0.56 |
| zcd trip (mA) | 17.13 | 22.68 (missed) | 14.42 (missed) |
| zcd turn-off (ns) | 9.40 | 8.47 | 10.26 |
| sw ring 30 ns after the turn-off, ring_damper bench (V) | 0.023 | 0.036 | 0.022 |
| ota_fc gain (dB) | 80.6 | 80.8 | 81.8 |
| ota_fc swing low (V) | 0.375 | 0.425 (missed) | 0.25 |
| droop trip (mV) / current (uA) | 7.33 / 0.19 | 7.20 / 0.24 | 8.95 / 0.09 |
| droop supply (uA) | 52.5 (missed) | 68.1 (missed) | 28.0 |
| Lockout fall on the dip / hysteresis (V) | 2.635 / 0.225 | 2.637 / 0.220 | 2.620 / 0.257 |
| Soft start, release to vref (us) | 43.65 | 35.49 | 50.90 |
| vc hold with 40 uA in / out (V) | 0.5249 / 0.5239 | 0.5259 / 0.5248 | 0.5244 / 0.5236 |
| Skip threshold, falling / rising vc (V) | 0.5539 / 0.5627 | 0.5550 / 0.5633 | 0.5535 / 0.5631 |
| softstart supply, por high / low (uA) | 16.8 / 112.5 (missed) | 21.6 / 145.9 (missed) | 9.6 / 60.6 (missed) |
| pgood rise / fall threshold on fb (V) | 1.1416 / 1.0790 | 1.1416 / 1.0791 | 1.1419 / 1.0787 |
| pgood delay after the soft start passes vref (us) | 3.94 | 2.79 | 9.09 |

### CPU time

CPU times are user plus system time on one thread for each run, as the converter benches print them (cpu_seconds) in the clean-clone CI run of f17df60 on 2026-12-25, with up to eight runs sharing eight cores. Each includes the trim search, the operating point and the first runs, and convert includes the model bench's block runs and the model. Each run is cut to the settle window that its checks need (design notes, runs cut to their settle windows).

| Bench (CI of f17df60) | tt | slow_hot | slow_cold | fast_cold | 8 samples at tt |
|---|---|---|---|---|---|
| convert, 100 mA, 4.5 us, with the model (s) | 400 | 372 | 502 | 492 |  |
| light_load, 10 mA, 4.0 us, two first runs (s) | 550 | 518 | 660 | 618 |  |
| load_step, 9.5 us (s) | 689 | 658 | 895 | 909 | 682 to 815 |
| Time points per simulated us, convert / light_load | 5,159 / 6,155 | 4,651 / 5,869 | 5,182 / 6,569 | 5,502 / 6,525 |  |

The circuits as they stand now, with softstart and pgood in the top cell and the operating-point retry, were timed twice on 2026-12-25. The clean-clone .ci/run of 83b7ede took 465 CPU minutes (27,806 s user and 84 s system) and 62.2 minutes of wall time on 8 cores with nothing else running (SIGNOFF OPEN for bodrail, with the misses of signoff/pending only, and SIGNOFF PASS for core). Its per-bench times were not kept. `signoff sim signoff/bodrail.toml BENCH --corner tt` of 51ace23, with the three benches running side by side on 8 cores (extracted core), gave these times:

| Bench (`signoff sim` of 51ace23, tt) | CPU (s) | Time points per simulated us |
|---|---|---|
| convert, 100 mA, 4.5 us, with the model | 745 | 5,173 |
| light_load, 10 mA, 4.0 us, two first runs | 1,054 | 6,160 |
| load_step, 9.5 us | 1,269 | not printed |

With softstart and pgood in the top cell, the clean-clone .ci/run of 1081505 (2026-12-25) took 336 CPU minutes (20,127 s user and 59 s system) and 61.8 minutes of wall time, with up to six power-up runs sharing the 8 cores, and failed: the held operating point of load_step at tt and of two of its mismatch samples did not converge (design notes, held operating point). In that run convert took 717 to 838 s, light_load 623 to 790 s and load_step 1,118 to 1,436 s at the corners where they finished. The runs below are those of f17df60.

The clean-clone .ci/run of f17df60 took 257 CPU minutes (15,387 s user and 49 s system) and 34.4 minutes of wall time on 8 cores, against 469 CPU minutes and 63.4 minutes for the run of 0321664, whose load_step ran 16 us (1,277 to 1,692 s a run). The converter benches take 13,082 s of it: convert 1,767 s, light_load 2,346 s and load_step 8,969 s in its 12 runs. Every converter run is still over the 4 minutes planned, and CI is over its 150 CPU minutes (signoff/pending: converter_cpu, ci_cpu). The release runs outside CI took 1,118 to 1,485 s each (load release above).

## Layout

The core (bias_beta and the sawtooth) is drawn by layout/core.tcl, a Magic script that places the kit's device generators and wires them, with the ports labelled on metal in the top cell. The integrator pair is a common-centroid ABBA row with a dummy at each end, its NMOS mirror is interdigitated, the beta multiplier's unit and 4x devices share one common-centroid array, and the rppd strings are matched units with dummies. layout/extblock.py adds the EXTBlock marker over the rppd bodies that Magic leaves out. The core measures 368.3 by 81.8 um (30,207 um2). signoff/core.toml checks DRC, LVS and the extraction and holds gm_drift on the extracted netlist (SIGNOFF PASS on 2026-12-23). The converter benches simulate that netlist with the transistor fingers merged back into one device each (scripts/fingers.py, 164 to 63 MOS), which halves the core's simulation time.

![core layout](doc/core_layout.png)

## Tools

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Magic and Netgen, KLayout's Python module (in `$PYTHON_EXE`), Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command installed on these machines (`signoff help`). signoff runs the benches over corners and mismatch, checks the drawn core, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Runs the convert bench at the typical corner and prints Vout, efficiency and frequency |
| `make extracted` | Builds the core's layout, extracts it and merges its fingers (build/extracted/core_merged.spice) |
| `make test` | What CI runs: pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make release`, `make powerup`, `make crossings`, `make por_vref`, `make lockout_mismatch` | Runs kept out of CI, from runs/extra.toml (results above) |
| `make efficiency`, `make load_step_png`, `make startup_png`, `make model_png`, `make powerup_png` | Runs for the datasheet's curves, and the curves drawn from them (scripts/plots.py, which needs matplotlib from requirements-plots.txt); powerup_png draws from the runs of `make powerup` |
| `make plots` | Redraws the six curves from the runs already in build/ |
| `make layout_png` | Redraws doc/core_layout.png from the layout |
| `signoff sim signoff/bodrail.toml BENCH --corner tt` | One bench at one corner, while designing |

CI (.ci/run) installs the Python packages, checks that the tools are present, regenerates tests/cases and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, hand-written ngspice subcircuits |
| bench/ | ngspice decks, one a bench; converter.sp is the template of the whole-converter benches |
| layout/ | core.tcl (the drawn core), extblock.py, core_png.py, and extract.toml, which `make extracted` hands to `signoff extract` |
| scripts/ | converter.py runs the trim search and the converter transients; model_bench.py runs the model's block decks and the model; measure.py holds the waveform measurements; fingers.py merges the extracted core's fingers; plots.py draws the datasheet's curves |
| model/ | loop.py, the averaged loop (power stage, modulator, type-III compensator, margins, DC output, noise, drift), fit.py, the zeros and poles of the compensator's AC run, and transient.py, the averaged converter in time through a load step or release, with droop and overshoot |
| signoff/ | bodrail.toml and core.toml (cells, benches, options, planted faults), the locked limits files, and pending |
| runs/ | extra.toml, the runs kept out of CI |
| tests/ | pytest tests of the measurement code, the model and the plots' readers, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Datasheet, port note, design review, design notes and the curves (PNG, each named in the datasheet with its run) |
