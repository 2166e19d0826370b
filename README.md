# bodrail

bodrail is a synchronous buck regulator that converts a 3.0 to 3.6 V supply to 1.2 V at up to 125 mA, switching at 4 MHz, for the SerDes and core rail of an optical-transceiver chip. It is built in IHP SG13G2 with the thick-oxide sg13_hv devices only, and every circuit is a hand-written ngspice netlist at transistor level.

The loop is voltage mode. A PMOS beta multiplier on one rppd resistor biases every OTA, and every OTA has a PMOS input pair, so each OTA's Gm is k/R. The sawtooth comes from an OTA-C integrator whose Gm/C sets the period, so the switching frequency holds over temperature, and a 3-bit trim of the integrator capacitor takes out the process spread of rppd and cap_cmim. A folded-cascode error OTA with a type-III network compares half of Vout with the host's 0.6 V reference. Its output vc is compared with the ramp, and the PWM pulse drives a PMOS high-side and an NMOS low-side switch through a non-overlap cell and tapered drivers. A zero-current comparator turns the NMOS off at light load, so the converter runs in DCM at a fixed frequency. A droop detector adds charge to vc on a fast undershoot.

```
 vref ──►┌─────────────┐ vc  ┌──────────┐ rst ┌─────────┐ ┌──────────┐ gp ┌────────┐
 fb ──┬─►│ compensator │────►│ pwm_comp │────►│pwm_latch├►│ deadtime │───►│ driver │──► power_stage ──► sw
      │  │  + ota_fc   │◄─┐  └──────────┘     └─────────┘ │ zc_latch │ gn │ (pvin) │     (PMOS, NMOS)
      │  └─────────────┘  │ boost  ▲ ramp    set ▲  ▲ hold └──────────┘───►└────────┘
      └──► droop ─────────┘        │             │  │          ▲ zc
 ┌──────────────── core ───────────┴─────────────┘  │      zcd ◄── sw, pgnd
 │ bias_beta (rppd) ──► sawtooth: Schmitt + integrator, ftrim[2:0]
 └──► bias currents to every block, bias_ok ──► por ─┘
```

The inductor (1 uH, 50 mOhm) and the output capacitor (2.2 uF, 10 mOhm) are off chip. doc/ holds the design review and the design notes.

## Ports

| Port | Direction | Description |
|---|---|---|
| pvin | supply | Power stage and gate-driver supply, 3.0 to 3.6 V |
| avin | supply | Controller supply, from the same source as pvin on the board |
| pgnd | ground | Power ground |
| agnd | ground | Controller ground, joined to pgnd at the board |
| sw | output | Switch node to the inductor |
| fb | input | Output sense, the top of the on-chip divider |
| vref | input | 0.6 V reference from the host. The host must ramp it from 0 V after por releases, because there is no soft start yet |
| ftrim0 to ftrim2 | input | Frequency trim code, static avin or agnd levels, set once per die |

## Results

All figures are from schematic simulations, since no layout is drawn yet. The first table comes from the .ci/run of 2026-12-22 on a clean clone (`signoff run signoff/bodrail.toml`, verdict SIGNOFF OPEN). A blank cell is a corner that the row does not take, and a dash is a run that gave no figure, for the reason given in signoff/pending. Rows below the stretch rows are the project's own, from the block budgets of the plan.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| regulation_tt | 1.176 to 1.224 V | 1.199 |  |  |  |
| regulation | 1.176 to 1.224 V | 1.199 | 1.196 | – | – |
| vout_40ma | 1.176 to 1.224 V | – | – | – | – |
| vout_125ma | 1.176 to 1.224 V | – | – | – | – |
| vout_40ma_mismatch | 1.176 to 1.224 V | 1 of 8 samples gave a figure (1.194) |  |  |  |
| vout_125ma_mismatch | 1.176 to 1.224 V | 1 of 8 samples gave a figure (1.196) |  |  |  |
| efficiency | at least 70 % | 92.16 | 90.09 | – | – |
| switching_frequency | 3.2 to 4.8 MHz | 3.915 | 3.814 | – | – |
| gm_drift | at most 500 ppm/C | 64.93 | 96.24 |  | 83.99 |
| step_deviation | at most 60 mV | – | – | – | – |
| step_recovery | at most 20 us | – | – | – | – |
| reverse_current | at most 30 mA | 6.83 | 4.018 | – | – |
| controller_current | at most 1 mA | 0.6267 |  |  |  |
| error_ota_offset | at most 1.5 mV | sigma 0.889 over 30 samples |  |  |  |
| bias_startup | at least 1 uA | 10.05 | 11.16 | 6.813 | 9.32 |
| loop_phase_margin | at least 45 deg | – | – | – | – |
| model_agreement | at most 6 mV | – | – | – | – |
| gm_drift_stretch (stretch) | at most 150 ppm/C | 64.93 | 96.24 |  | 83.99 |
| efficiency_stretch (stretch) | at least 80 % | 92.16 |  |  |  |
| pwm_delay_low | at most 10 ns | 7.276 | 7.62 | 7.227 | 6.699 |
| pwm_delay_high | at most 10 ns | 7.407 | 8.158 | 7.773 | 6.695 |
| min_on_time | at most 20 ns | 12.59 | 16.32 | 14.7 | 9.847 |
| dead_time_rise | 1 to 10 ns | 1.755 | 2.521 | 1.81 | 1.29 |
| dead_time_fall | 1 to 10 ns | 1.837 | 2.71 | 1.952 | 1.304 |
| gate_edge_pmos | at most 2 ns | 0.8959 | 1.16 | 0.9236 | 0.5584 |
| gate_edge_nmos | at most 2 ns | 0.6581 | 0.9075 | 0.7371 | 0.4866 |
| zcd_trip | 15 to 20 mA | 17.62 | 18.17 | 18.42 | 16.83 |
| error_ota_gain | at least 60 dB | 79.64 | 78.91 | 80.29 | 80.07 |
| error_ota_swing_low | at most 0.4 V | 0.375 | 0.425 | 0.325 | 0.325 |
| droop_steady | at most 0.1 uA | 7.901e-08 | 7.869e-06 | 5.42e-09 | 5.663e-07 |
| droop_release | at most 0.1 uA | 3.518e-05 | 5.429e-05 | 2.541e-05 | 2.571e-05 |
| saw_reset | at most 10 ns | 3.562 | 4.338 | 3.739 | 3.107 |

The power devices see more than their rating. In the convert runs of the same CI the largest VDS on the power PMOS is 4.59 V at tt and 4.41 V at slow_hot, reached when sw undershoots to about -1 V in the dead time, and the largest gate-to-drain voltage is 4.19 V. VGS stays at the supply (3.32 V at tt). The kit rates the hv devices at 3.3 V VDS.

More block figures, from `signoff sim` runs of the block benches on the same netlists (schematic):

| Bench | Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| startup | Reference current after the slow and fast VIN ramps, lesser (uA) | 10.05 | 11.16 | 6.81 | 9.32 |
| sawtooth | Frequency at code 4, at the corner's temperature and supply (MHz) | 4.016 | 3.28 | 3.36 | 4.97 |
| sawtooth | Trim code found at 27 C and 3.3 V | 4 | 7 | 7 | 0 |
| gm_drift | Integrator Gm drift, box method (ppm/C) | 64.9 | 96.2 | | 84.0 |
| ota_fc_ac | DC gain (dB) | 79.6 | 78.9 | 80.3 | 80.1 |
| ota_fc_ac | Gm (uS) | 426 | 348 | 495 | 516 |
| pwm_comp | Delay at 20 mV overdrive, 0.55 / 0.9 V (ns) | 7.3 / 7.4 | 7.6 / 8.2 | 7.2 / 7.8 | 6.7 / 6.7 |
| pwm_comp | Minimum on-time (ns) | 12.6 | 16.3 | 14.7 | 9.9 |
| deadtime | Dead time, rise / fall (ns) | 1.75 / 1.84 | 2.52 / 2.71 | 1.81 / 1.95 | 1.29 / 1.30 |
| deadtime | PMOS / NMOS on-resistance at 100 mA (Ohm) | 0.32 / 0.22 | 0.50 / 0.32 | 0.40 / 0.19 | 0.21 / 0.16 |
| zcd | Trip, NMOS held on (mA) | 17.6 | 18.2 | 18.4 | 16.8 |
| ota_offset | Error OTA offset, sigma of 30 samples at tt (mV) | 0.889 | | | |

The whole-converter runs start at the averaged operating point and take, on one thread at tt, about 7 minutes of CPU for convert (12 us simulated), 11 minutes for light_load (12 us) and 18 minutes for load_step (25 us), trim search included. That is more than the 4 minutes planned, and the slow corners take about twice as long. The clean-clone CI took about 93 minutes on 8 cores, most of it in the converter transients at slow_cold, so CI on a 2-core machine would exceed its 120-minute limit until these runs get faster.

## Tools

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command installed on these machines (`signoff help`). signoff runs the benches over corners and mismatch and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Runs the convert bench at the typical corner and prints Vout, efficiency and frequency |
| `make test` | What CI runs: pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `signoff sim signoff/bodrail.toml BENCH --corner tt` | One bench at one corner, while designing |

CI (.ci/run) installs the Python packages, checks that the tools are present, regenerates tests/cases and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, hand-written ngspice subcircuits |
| bench/ | ngspice decks, one a bench; converter.sp is the template of the whole-converter benches |
| scripts/ | converter.py runs the trim search and the converter transient; measure.py holds the waveform measurements |
| signoff/ | bodrail.toml (cells, benches, options), the locked bodrail.limits.toml, and pending |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | Design review and design notes |
