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

RESULTS_TABLE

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
