bodrail datasheet
=================

bodrail is a synchronous buck regulator in IHP SG13G2 that converts a 3.0 to 3.6 V supply to 1.2 V at up to 125 mA, switching at 4 MHz. It uses the thick-oxide sg13_hv devices only. The loop is voltage mode. A folded-cascode error OTA with a type-III network compares half of Vout with a 0.6 V reference from the host, and its output vc is compared with a sawtooth to drive a PMOS high-side and an NMOS low-side switch. Every OTA is biased from one beta multiplier on an rppd resistor, so the integrator that makes the sawtooth keeps its Gm/C, and the switching frequency with it, over temperature. A 3-bit trim of the integrator capacitor takes out the process spread. At light load a zero-current comparator turns the NMOS off, and the converter runs in DCM at the same frequency. While both switches are then held off, ring_damper joins sw to the output through a resistor near the ring's impedance, so sw settles within 30 ns instead of ringing at about 53 MHz through the idle. The NMOS turns on as soon as sw has fallen after each PMOS turn-off. The inductor and the output capacitor are off chip. There is no bandgap on chip, so the host supplies the 0.6 V reference, which must be present from power-up. An on-chip soft start ramps the loop's target after the undervoltage lockout releases, and pgood reports when the output has reached its setting.

::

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - pvin
     - supply
     - Power stage and gate-driver supply, 3.0 to 3.6 V
   * - avin
     - supply
     - Controller supply, from the same source as pvin on the board
   * - pgnd
     - ground
     - Power ground
   * - agnd
     - ground
     - Controller ground, joined to pgnd at the board
   * - sw
     - output
     - Switch node to the inductor
   * - fb
     - input
     - Output sense, the top of the on-chip divider. ring_damper returns its current here in the DCM idle, a few mA for a few ns.
   * - vref
     - input
     - 0.6 V reference from the host, present from power-up. Only gates load it
   * - ftrim0 to ftrim2
     - input
     - Frequency trim code, static avin or agnd levels, set once per die
   * - pgood
     - output
     - High about 5 us after por has released, the soft start has passed vref and fb has risen above 1.14 V (95%). Low at once on lockout and about 5 us after fb falls below 1.08 V (90%). avin-level CMOS

Absolute maximum ratings
------------------------

The only rating available is the kit's 3.3 V rating of the sg13_hv devices, which the process specification ("SG13G2 Process Specification", sections 2.4 and 2.5) states for the gate of hv NMOS of 0.6 um or longer and hv PMOS of 0.5 um or longer. The power switches and their drivers are drawn at those lengths. No pin rating beyond it has been characterized. The convert (100 mA) and light_load (10 mA) benches print the largest VDS, VGS and VGD of the power switches and the series PMOS of ring_damper, the largest excursion of the drivers' outputs, and the lowest sw, each also as the part above VIN at that instant. The table gives them from the CI run of 0321664, extracted core, over the last 2 us of each run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Stress
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - VIN
     - 3.3 V
     - 3.0 V
     - 3.0 V
     - 3.6 V
   * - Largest VDS, 100 mA
     - 4.38 V
     - 4.08 V
     - 4.10 V
     - 4.65 V
   * - Part of it above VIN
     - 1.08 V
     - 1.08 V
     - 1.10 V
     - 1.05 V
   * - Largest VGD, 100 mA
     - 4.16 V
     - 3.96 V
     - 3.86 V
     - 4.46 V
   * - Largest VDS, 10 mA
     - 4.07 V
     - 3.77 V
     - 3.82 V
     - 4.37 V
   * - sw below -0.5 V after the PMOS turn-off, 100 mA
     - 0.90 ns
     - 1.28 ns
     - 0.96 ns
     - 0.66 ns

The converter exceeds the 3.3 V rating at every corner in two ways. At VIN above 3.3 V the off switch, the gate drive and every device with the supply on its gate see the supply itself, which the specification's own VIN range causes. On top of that, sw falls to about -1.1 V for under 1.3 ns after each PMOS turn-off before the NMOS takes the current, and the off PMOS and the damper's series PMOS, whose drain follows sw through its resistor, then see about 1.1 V more than VIN. This item is open (see Known limitations).

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VIN (pvin and avin)
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - °C
   * - Load current
     - 10
     -
     - 125
     - mA
   * - Reference vref, after the start-up ramp
     -
     - 0.6
     -
     - V
   * - Inductor L (DCR 50 mOhm)
     -
     - 1
     -
     - uH
   * - Output capacitor (ESR 10 mOhm)
     -
     - 2.2
     -
     - uF

Electrical characteristics
--------------------------

The figures cover four corners: tt (typical models, 3.3 V, 27 °C), slow_hot (ss, 3.0 V, 105 °C), slow_cold (ss, 3.0 V, -40 °C) and fast_cold (ff, 3.6 V, -40 °C). The slow corners take the high rppd and cap_cmim corners and fast_cold the low ones. Typ is the tt figure, and min and max are taken over the four corners. The converter runs use the application circuit below with vref at 0.6 V and the trim code that the trim search picks at each corner. Each row names its run. Most come from the clean-clone CI run of commit f17df60 (``signoff run signoff/bodrail.toml``). The rows of por, the lockout, the soft start and pgood come from ``signoff sim`` runs of their block benches on 2026-12-25, made with the cells of this release, because those blocks changed after that CI run. In the benches marked "extracted core" the drawn core (bias_beta and the sawtooth) is simulated from its extracted netlist and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 6 36

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Vout at 40 mA, settled before the load step
     - 1.1977
     - 1.2003
     - 1.2016
     - V
     - CI of f17df60, load_step, extracted core
   * - Vout at 100 mA
     - 1.1978
     - 1.2020
     - 1.2020
     - V
     - CI of f17df60, convert, extracted core
   * - Vout at 125 mA, over the 2 us up to 6 us after the load step, still moving (below)
     - 1.1978
     - 1.2058
     - 1.2058
     - V
     - CI of f17df60, load_step, extracted core
   * - Vout at 40 mA, 8 mismatch samples at tt
     - 1.1971
     -
     - 1.2019
     - V
     - CI of f17df60, load_step, extracted core
   * - Vout at 125 mA, 8 mismatch samples at tt
     - 1.2009
     -
     - 1.2093
     - V
     - CI of f17df60, load_step, extracted core
   * - Efficiency at 100 mA (note 1)
     - 90.58
     - 91.22
     - 92.42
     - %
     - CI of f17df60, convert, extracted core
   * - Switching frequency, 100 mA
     - 3.927
     - 3.927
     - 4.058
     - MHz
     - CI of f17df60, convert, extracted core
   * - Vout deviation, 40 to 125 mA step in 100 ns
     - 31.18
     - 31.18
     - 35.40
     - mV
     - CI of f17df60, load_step, extracted core
   * - Recovery into ±1% after that step
     - 2.81
     - 3.29
     - 3.76
     - us
     - CI of f17df60, load_step, extracted core
   * - Change of the cycle-averaged Vout over the 2 us up to 6 us after that step, at most 2 mV planned (missed)
     - 3.21
     - 3.21
     - 17.15
     - mV
     - CI of f17df60, load_step, extracted core
   * - Peak reverse inductor current, 10 mA (DCM)
     - 2.04
     - 3.91
     - 5.20
     - mA
     - CI of f17df60, light_load, extracted core
   * - Controller current on avin, gate drive excluded, 100 mA, tt only
     -
     - 0.666
     -
     - mA
     - CI of f17df60, convert, extracted core
   * - Error OTA input offset, sigma of 30 mismatch samples at tt
     -
     - 0.853
     -
     - mV
     - CI of f17df60, ota_offset, schematic
   * - Reference current after the 1 us and 100 us VIN ramps, the lesser
     - 6.89
     - 10.09
     - 11.15
     - uA
     - CI of f17df60, startup, extracted core
   * - VIN at which por releases, 100 us ramp (lockout rising)
     - 2.862
     - 2.863
     - 2.866
     - V
     - startup, ``signoff sim`` of 2026-12-25, extracted core
   * - por release after VIN reaches 3.0 V, the later of the two ramps
     - 0.88
     - 1.11
     - 1.39
     - us
     - startup, ``signoff sim`` of 2026-12-25, extracted core
   * - VIN at which por asserts and pgood falls, VIN dipping slowly to 2.4 V (lockout falling)
     - 2.625
     - 2.629
     - 2.635
     - V
     - startup, ``signoff sim`` of 2026-12-25, extracted core
   * - Lockout hysteresis, the dip's return less its fall
     - 0.227
     - 0.238
     - 0.247
     - V
     - startup, ``signoff sim`` of 2026-12-25, extracted core
   * - Soft start, por release to ss at vref
     - 34.3
     - 42.7
     - 52.5
     - us
     - softstart, ``signoff sim`` of 2026-12-25, schematic
   * - vc held while por is low, 40 uA into vc
     - 0.5246
     - 0.5248
     - 0.5253
     - V
     - softstart, ``signoff sim`` of 2026-12-25, schematic
   * - Skip threshold on vc, falling vc
     - 0.5540
     - 0.5541
     - 0.5542
     - V
     - softstart, ``signoff sim`` of 2026-12-25, schematic
   * - pgood threshold on fb, rising
     - 1.1415
     - 1.1416
     - 1.1417
     - V
     - pgood, ``signoff sim`` of 2026-12-25, schematic
   * - pgood threshold on fb, falling
     - 1.0786
     - 1.0788
     - 1.0789
     - V
     - pgood, ``signoff sim`` of 2026-12-25, schematic
   * - pgood delay after the soft start passes vref with fb good
     - 4.79
     - 5.19
     - 7.59
     - us
     - pgood, ``signoff sim`` of 2026-12-25, schematic

Note 1. The efficiency takes the power stored in the output filter over the measuring window off the input power (scripts/converter.py), because the filter's energy still changes slightly across the window.

Loop
----

The loop figures come from the averaged model (model/), which the model bench (scripts/model_bench.py) feeds with block runs at the same corner: the compensator with ota_fc as an AC run from fb to vc, ota_fc's open-loop gain and output resistance, the on-resistance of the power switches, and the sawtooth's levels and frequency at five temperatures on the extracted core. The stage is the board's L and C with a current-source load, in the mode that the boundary with the zcd's let-go gives: DCM at 10 and 40 mA, CCM at 125 mA, and at 100 mA DCM at tt and fast_cold and CCM at the slow corners. The convert bench's own model takes 100 mA in the mode of its transistor run, CCM at every corner. The model leaves out the modulator's delay (pwm_comp, the latch and the drivers, about 17 ns in the first converter run at tt, which costs about 3 deg at 470 kHz) and the sampling of the PWM. The figures below are from the model bench and the convert bench in the CI run of f17df60.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Phase margin, least over the four loads, deg
     - 51.2 (10 mA)
     - 53.4 (10 mA)
     - 52.1 (10 mA)
     - 46.8 (125 mA)
   * - Phase margin at 100 mA in CCM, the mode of convert's run, deg
     - 52.9
     - 57.0
     - 54.4
     - 46.8
   * - Crossover at 125 mA, kHz
     - 470
     - 498
     - 483
     - 441
   * - Crossover at 10 mA, kHz
     - 44.2
     - 38.0
     - 37.6
     - 50.6
   * - Compensator zeros (fitted), kHz
     - 55, 205
     - 45, 167
     - 46, 171
     - 68, 255
   * - Vout at 100 mA from ota_fc's offset and the divider, V
     - 1.2002
     - 1.2001
     - 1.2001
     - 1.2002
   * - Output noise at 100 mA, 10 Hz to 2 MHz, uV rms (estimate)
     - 40 (DCM)
     - 66
     - 52
     - 35 (DCM)
   * - 40 to 125 mA step: deviation mV / back within 1% us
     - 29.1 / 2.51
     - 31.1 / 2.88
     - 31.1 / 2.78
     - 27.2 / 2.18
   * - 125 to 40 mA release: peak V / back within 1% us
     - 1.2170 / 2.92
     - 1.2176 / 4.05
     - 1.2173 / 4.06
     - 1.2161 / 2.24
   * - Sawtooth drift, -40 to 105 C at the trimmed code, ppm/C
     - 130
     - 92
     - 92
     - 184

The output noise is an estimate: the compensator's .noise, referred to fb, is carried to Vout through the closed loop, because ngspice has no periodic noise analysis and its devices are silent in transient. The slow corners share one sawtooth sweep (ss at 3.0 V), so their drift is one figure. At 100 mA the model's Vout lies 1.82, 0.44, 2.26 and 0.30 mV (tt, slow_hot, slow_cold, fast_cold) from that of the converter run of the same convert bench (CI of f17df60; model_agreement allows 6 mV). The step and release are the averaged converter in time (model/transient.py) with droop and overshoot; the transistor runs deviate about as much but settle far more slowly after the step, and the release peaks 6 to 9 mV higher in them (README, load release; design notes), so these two rows are the model's and not the product's.

Application circuit
-------------------

The converter was simulated with the board circuit in the table (bench/converter.sp). The inductor goes from sw to the output, and fb senses Vout at the output capacitor.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Part
     - Value
     - As simulated
   * - Inductor
     - 1 uH
     - 50 mOhm DCR
   * - Output capacitor
     - 2.2 uF
     - 10 mOhm ESR
   * - Input capacitor on the pvin bus
     - 10 uF
     - 5 mOhm ESR, 0.5 nH ESL, supply of 20 mOhm source resistance
   * - avin filter
     - 4.7 Ohm from the pvin bus, 1 uF at avin
     -
   * - fb
     - to Vout
     - 0.2 Ohm sense trace
   * - vref
     - host reference, 0.6 V
     - 1 kOhm source, 10 pF at the pin
   * - ftrim0 to ftrim2
     - avin or agnd
     - 10 kOhm in series
   * - pgood
     -
     - 5 pF load
   * - pgnd and agnd
     - joined at the board
     - 5 mOhm and 1 mOhm to the board ground

Start-up
~~~~~~~~

Apply vref at 0.6 V before or with VIN and leave it there. bodrail then starts by itself. As avin rises, bias_beta starts, the sawtooth runs and por counts clock pulses while avin is above the undervoltage lockout. The lockout compares an rppd tap of avin with vref, so its thresholds are 4.75 vref rising and 4.42 vref falling (2.85 and 2.65 V). Until por releases, the switch logic holds both switches off once avin can drive it, the soft-start capacitor is empty and vc is held just under the ramp valley. At slow_cold, on a VIN ramp of about 10 us, the high-side driver, already supplied from pvin while avin lags behind the board's 4.7 Ohm and 1 uF, turns the power PMOS on once during the ramp, before por releases.

After the release the soft-start voltage rises from 0 V to vref in 20 RC of an rppd string and a cap_cmim, and the loop follows the lower of it and vref. At tt the soft-start voltage reaches vref 42.7 us after the release, and Vout, which lags it slightly, is within 1% of 1.2 V after 51 to 54 us. While vc lies below the ramp valley the clock's set is skipped, so each pulse into the empty output stays small. pgood rises about 5 us after the soft start has passed vref with fb above 1.14 V. A dip of avin below the lockout turns both switches off and empties the soft-start capacitor, and the next start is soft again.

vref must not be held at 0 V. The sawtooth takes its thresholds from vref, so with vref at 0 V no clock pulse comes and por never releases (``make por_vref``, extracted core).

The power-up from 0 V at tt (``make powerup`` of 2026-12-25, extracted core) released por at 15.9 us, 5.9 us after VIN reached 3.3 V, because avin lags VIN behind its 4.7 Ohm and 1 uF. Into 120 Ohm Vout reached 1.188 V 51.0 us after the release, peaked at 1.2031 V and never fell by more than 2.46 mV on its 1 us mean, the inductor peaked 138.6 mA above the load and pgood rose at 66.0 us. Into 12 Ohm the same figures were 54.0 us, 1.2031 V, 0.67 mV, 121.8 mA and 67.0 us. Both gates stayed under 0.172 V of drive until the release. At slow_cold the PMOS turns on during the ramp (above), and the runs at slow_hot and fast_cold did not finish (see Known limitations).

Frequency trim
~~~~~~~~~~~~~~

The trim code is 4·ftrim2 + 2·ftrim1 + ftrim0, where a pin at avin reads 1. Each set bit removes part of the integrator capacitor, so the frequency rises with the code, with code 4 in the middle. The steps are uneven, because in the layout the bottom plates of the switched units couple to each other, so a unit that a set bit takes out stays partly in circuit through its neighbour. This is why the search below always runs a neighbouring code too. The code is found once per die at 27 °C and 3.3 V and then held over temperature and supply.

The converter benches find it as a production test would, with the search in scripts/converter.py (trim_search). The core alone is run at code 4 at the corner's process and passives, 27 °C and 3.3 V. A code is computed from that frequency and the 5.9% step, and the core is run at that code and at its neighbour on the side of 4 MHz. The code whose frequency lies nearest 4 MHz is kept, and the converter then runs with it at the corner's own temperature and supply.

Curves
------

.. figure:: efficiency.png

   Efficiency against load at tt (``make efficiency`` of 2026-12-24, one convert run a load, extracted core). The rated-length switches cost 1.2 points at 100 mA and 6.8 points at 10 mA against the minimum-length ones, because of their larger gates.

.. figure:: load_step.png

   Vout and the inductor and load currents through the 40 to 125 mA step at tt (load_step bench of the CI run of f17df60, drawn by scripts/plots.py as ``make load_step_png`` does, extracted core).

.. figure:: reference_startup.png

   Reference start-up and por release on the fast (1 us) VIN ramp at tt, with vref held at 0.6 V (``make startup_png`` of 2026-12-25, extracted core).

.. figure:: powerup.png

   Power-up at tt into 120 and 12 Ohm, VIN from 0 to 3.3 V in 10 us with vref static at 0.6 V (``make powerup`` of 2026-12-25, drawn by scripts/plots.py as ``make powerup_png`` does, extracted core). The grey step near 7 us is ss rising to 45 mV while avin is near 1 V, before softstart's reset switch has gate drive.

.. figure:: bode.png

   Loop gain and phase of the averaged loop at tt at each of the four loads (model bench of the CI run of f17df60, drawn by scripts/plots.py as ``make model_png`` does). Each load is drawn in the mode that the boundary gives, so 100 mA is in DCM here, while convert's 100 mA run at tt is in CCM, where the loop is that of the 125 mA curve (52.9 deg at 100 mA).

.. figure:: frequency_temperature.png

   Sawtooth frequency against temperature at the code trimmed at 27 C and 3.3 V, at the process and supply of tt, the slow corners and fast_cold (model bench of the CI run of f17df60, drawn by scripts/plots.py as ``make model_png`` does, extracted core).

.. figure:: core_layout.png

   The drawn core (bias_beta and the sawtooth), 368.3 by 81.8 um (``make layout_png``).

Known limitations
-----------------

The items below are open in the project's list of unmet figures. The crossings are block benches run once at ff_hot_low (ff, 3.0 V, 105 °C), ss_bcs_hot (ss with best-case passives, 3.0 V, 105 °C) and ff_wcs_cold (ff with worst-case passives, 3.6 V, -40 °C) by ``make crossings`` on 2026-12-23, with the core extracted where the bench uses it.

- The power PMOS and the series PMOS of ring_damper see up to 4.65 V VDS and the PMOS 4.46 V VGD at fast_cold, above the 3.3 V rating, for under 1.3 ns after each PMOS turn-off while sw undershoots to about -1.1 V (CI of f17df60, extracted core).
- ``make powerup`` ran to the end at tt only. At slow_cold the power PMOS turns on during the supply ramp, before por releases, so the power-up fails its gate-drive rows before the release (powerup_light_switches and powerup_heavy_switches; Start-up). The runs at slow_hot and fast_cold were stopped part-way and have no figures. In the restart after a VIN dip at tt, vc falls to 0.03 V after the release and Vout lags its ramp by up to 110 mV before it catches up, with the inductor 126 mA above the load.
- After the 40 to 125 mA step the cycle-averaged Vout still moves 3.2 mV (tt), 14.1 mV (slow_hot), 17.2 mV (slow_cold) and 6.4 mV (fast_cold) in the 2 us up to 6 us after the step, against 2 mV planned, and up to 12.8 mV over the 8 mismatch samples at tt (CI of f17df60, load_step, extracted core). The step's deviation and recovery are met.
- After a release from 125 to 40 mA, Vout peaks at 1.2245 V (tt), 1.2254 V (slow_hot) and 1.2265 V (slow_cold), above the 1.224 V top of the regulation band, and at 1.2221 V at fast_cold. It comes back within 1% after 5.0 to 9.0 us, but first falls to 1.1756 to 1.1847 V, and has not settled 12 us after the release (``make release``, extracted core, 2026-12-24; README, load release). The release was not run over mismatch.
- The zcd trips at 14.4 mA at ff_wcs_cold and 22.7 mA at ss_bcs_hot against 15 to 20 mA (zcd bench at the crossings, 2026-12-24). A 20-sample mismatch run of the zcd bench at tt gave a trip sigma of 3.7 mA, so the window holds in about half the dies (schematic). The light_load bench was not run at the crossings or over mismatch, so the reverse current there is not known.
- ota_fc keeps 60 dB of gain only down to 0.425 V at ss_bcs_hot, against 0.4 V planned (``make crossings``).
