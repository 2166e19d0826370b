Port note
=========

bodrail is a port of the voltage-mode converter in "A 1MHz, 3.3-V Synchronous Buck DC/DC Converter Using CMOS OTAs". It keeps that design's loop (section II.1, Synchronous Buck DC/DC Converter). An error OTA sets vc, an OTA comparator compares vc with a sawtooth from an OTA-C integrator, and non-overlapping control drives a PMOS and an NMOS switch, with a comparator that turns the NMOS off when the inductor current reaches zero. It also keeps the paper's idea of biasing the OTAs from a beta multiplier so that their Gm follows one resistor (section III, CMOS OTA). The table lists what we changed and why, and the paragraphs below it give the reasons that need more than a line.

Figures marked CI come from the clean-clone CI run of f17df60 recorded in the README. "Extracted core" means that the bench simulated bias_beta and the sawtooth from the extracted layout of the core and every other block as a schematic. "Schematic" means a block bench in which every cell, bias_beta included, is a schematic. Values with no run named are design values of the cells.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Change
     - Paper
     - bodrail
     - Reason
   * - Error amplifier and loop
     - OTA-R error amplifier, duty proportional to the error, D = Gm1 RA (VREF - VOUT) / VM (section II.1, eq. (1))
     - ota_fc, a folded-cascode OTA with a PMOS input pair, integrating through the type-III network of compensator
     - Vout is set by vref and the divider, not by Gm1, the duty or the ramp amplitude
   * - Switching frequency
     - 1 MHz, with 15 uH and 47 uF (section IV, Simulation Results)
     - 4 MHz, with 1 uH (50 mOhm) and 2.2 uF (10 mOhm) off chip
     - A smaller filter
   * - Process and supply
     - 0.35 um standard CMOS, simulated at VIN = 3.3 V (section IV)
     - IHP SG13G2, sg13_hv_nmos and sg13_hv_pmos only, VIN 3.0 to 3.6 V, -40 to 105 C
     - pvin and avin come straight from the 3.0 to 3.6 V supply, and the kit rates its thick-oxide hv devices at 3.3 V
   * - Beta multiplier
     - Written with the NMOS mobility (eq. (8)), so the OTA's Gm keeps the ratio of PMOS to NMOS mobility (eq. (9))
     - PMOS beta multiplier (K = 4) on one rppd resistor, PMOS input pairs in the OTAs, integrator pair matched to the reference device
     - Gm is k/R with no mobility ratio, and PMOS inputs take vc at 0.55 to 0.9 V (design review, first reading 4 and 10)
   * - Ramp comparator
     - OTA-R Schmitt trigger, thresholds R2 (IR +/- IB2) (section II.2, Saw-tooth Wave Generator)
     - PMOS pair with a cross-coupled load, thresholds from an rppd string on the buffered reference, hysteresis from a switched 10 uA sink
     - Both thresholds, and so the ramp amplitude, follow vref
   * - Integrator
     - OTA3 of Fig. 3 saturated, charging C at its bias current IB3 (section II.2, eq. (2) to (4))
     - Linear at a fixed 0.15 V input difference
     - The slope follows Gm, held at k/R, rather than the tail current
   * - Frequency trim
     - None
     - 3-bit trim of the integrator capacitor on ftrim0 to ftrim2, 4.0 MHz at code 4
     - Takes out the process spread of rppd and cap_cmim
   * - Zero-current detection
     - Comparator OTA3 of Fig. 1 senses the inductor current (section II.1)
     - zcd, a common-gate pair of power-NMOS finger replicas
     - sw runs near and below 0 V, and the trip is set in amperes
   * - Switching stage
     - Non-overlapping drive of a PMOS and an NMOS switch (section II.1)
     - Switches and drivers at 0.5 um (PMOS) and 0.6 um (NMOS), and an NMOS turn-on from a sense of sw beside the sense of the PMOS gate
     - The kit states its 3.3 V gate rating at those lengths, and sw spends less time below ground
   * - DCM idle
     - Not treated
     - ring_damper, an rppd and a PMOS-NMOS switch from sw to the output while both switches are held off
     - The sw ring at about 53 MHz is damped within 30 ns, for emissions and for the simulation's time step
   * - Load-step helper
     - None
     - droop, a small current across the integrator capacitor on a fast undershoot, and overshoot, its counterpart on a fast rise
     - The 40 to 125 mA step starts in DCM, far below the CCM duty
   * - Loop crossover
     - Not given
     - 441 to 498 kHz at 125 mA with 46.8 to 57.0 deg, and 38 to 51 kHz at 10 mA with 47.8 to 53.4 deg (model bench), where the specification names about 200 kHz
     - Recovery from the load step
   * - Reference
     - On-chip bandgap, VREF = 1.24 V (section II.3, Voltage Reference Circuit), 1 V out (section IV)
     - vref = 0.6 V from the host, static from power-up, 1.2 V out
     - The specification takes the reference from outside and leaves a bandgap to later work
   * - Soft start and power good
     - No start-up sequence described
     - softstart ramps the loop's target after por releases, the clock's set is skipped while vc lies below the ramp valley, por's lockout compares avin with vref, and pgood watches fb
     - The specification names an on-chip soft start as later work. We built it, because an integrator expects the regulator to start by itself from its supply with the reference present, and with vref present from the start the loop without it drove 2.35 A into the inductor

Integral action
---------------

In the paper the error amplifier is an OTA loaded by a resistor, so the duty is proportional to the error (eq. (1)). To hold a duty D that loop needs an error of D VM / (Gm1 RA), which moves with VIN, with the load across the DCM to CCM boundary, with the ramp amplitude and with Gm1 RA. This is why section III holds Gm1 over temperature. In bodrail ota_fc holds its inverting input at vref through the type-III network, so the steady Vout is vref times the divider ratio (two 250 kOhm rppd legs), up to the OTA's finite gain and offset, whatever the duty. We therefore use the beta multiplier's tracking for the sawtooth frequency instead. The network's zeros are split, near 55 kHz and 200 kHz at tt, one on each side of the 107 kHz resonance of the output filter, so that the DCM loop at 10 mA, which crosses near 45 kHz, also gets its phase back, and its poles sit near 2.1 MHz (model bench; design notes, phase margin under 45 deg).

Integral action asks for DC gain and a low offset rather than a precise Gm. ota_fc gives 80.85 to 82.34 dB of DC gain over the four corners (CI, ota_fc_ac, schematic) and an offset sigma of 0.853 mV over 30 samples (CI, ota_offset, schematic). Vout reads 1.1983 to 1.2020 V at 100 mA over the corners (CI, convert, extracted core) and 1.1967 to 1.2024 V at 40 and 125 mA over eight mismatch samples at tt (CI, load_step, extracted core), inside the specification's 1.2 V +/- 2%.

Frequency and process
---------------------

Going from 1 to 4 MHz lets the inductor shrink from 15 to 1 uH and the capacitor from 47 to 2.2 uF, which puts the LC resonance at 107 kHz (design review, first reading 2). At 10 mA, 3.6 V and fast_cold the DCM on-time is only 25 to 26 ns by the design review's hand estimate, so the minimum on-time must stay under 20 ns, and it measures 9.85 to 16.32 ns (CI, pwm_comp, schematic). Efficiency at 100 mA is 90.60 to 92.45% over the corners (CI, convert, extracted core, with the filter's stored energy taken off), about 1.2 points below the switches at minimum length, because their gates now take 94 pF against 53 pF (deadtime bench at tt, schematic). The paper reports 80% or more from 40 to 125 mA at 3.3 V (section IV).

The hv devices are rated at 3.3 V for gates of 0.5 um (PMOS) and 0.6 um (NMOS) or longer, and the switches and drivers are drawn at those lengths. VIN reaches 3.6 V. After each PMOS turn-off sw undershoots to -1.05 to -1.10 V, for 0.66 to 1.28 ns below -0.5 V, before the NMOS, now turned on from a sense of sw, takes the current, and the power PMOS then sees 4.08 to 4.65 V across drain and source (CI, convert, extracted core). This stress is open in the pending list (device_stress).

Ramp comparator, integrator and trim
------------------------------------

In the paper the Schmitt trigger's thresholds are R2 (IR +/- IB2), a resistor times bias currents, and the integrator runs saturated, so the frequency is IB3 / (2 C R2 IB2) (eq. (4)). Those thresholds follow the resistor and the bias currents rather than the reference. In bodrail both thresholds are taps of an rppd string hung from the reference buffer's output (2.5 vref, 1.5 V), so the ramp runs about 1.0 V, from vl near 0.5 V to the threshold near 1.45 V, and its amplitude follows the reference. The comparator's cross-coupled load (ratio 0.75) adds gain but no hysteresis, and a 10 uA sink, switched onto one side after each trip, holds the comparator until the reset has pulled the ramp well below the threshold.

The integrator pair runs linearly at 0.15 V across its inputs, so its current is Gm times a fixed voltage and the period is 6.7 RC. The pair matches the beta multiplier's unit device in type, length and current density, in strong inversion, so its Gm is 1/R. A saturated pair would copy its tail current, which drifts like the reference current rather than like Gm. The integrator's Gm drifts by 64.95 to 96.24 ppm/C (box method, -40 to 105 C) at tt, slow_hot and fast_cold (CI, gm_drift, extracted core), under the specification's 150 ppm/C stretch. The paper gives 150 ppm/C over 0 to 100 C for its compensated error-amplifier OTA (section IV). The ramp resets in 6.31 to 8.08 ns (CI, sawtooth, extracted core).

Since Gm/C is k/(RC), the frequency follows rppd and cap_cmim, and their process spread stays. The paper has no trim. bodrail switches 1, 2 and 4 units of 83 fF on the ramp capacitor at their bottom plates from ftrim0 to ftrim2, and a set bit removes its units, so the frequency rises with the code. Code 4 gives 4.016 MHz at tt (trim run of the convert bench, extracted core). Each converter bench finds the code on the core at 27 C and 3.3 V with its corner's process and passives, and keeps it over temperature and supply. The 3-bit trim replaced a planned 4-step one, which spanned 1.35:1 where the corners need 1.49:1 (design review, first reading 9). The converter runs at 3.925 to 4.058 MHz over the corners (CI, convert, extracted core), against the specification's 3.2 to 4.8 MHz.

Zero-current detection
----------------------

A plain PMOS-input pair cannot take sw near and below 0 V without a level shift. The level shifts we tried first settled with a 10 ns time constant or lost 0.4 V of bias when sw fell to -0.7 V, so the detector stayed tripped through the blank (design notes, zcd front end). A trip set in volts would also move with the NMOS on-resistance (design review, first reading 7). The zcd compares two single 5 um fingers of the 0.6 um power NMOS with their gates at pvin, one on sw and one on pgnd, in a common-gate pair whose inputs enter at the sources. A current near Vsg/R is injected on the sw side only, so the pair balances when the forward inductor current is 1600 times that current. It trips at 16.33 to 18.78 mA, turns the NMOS off 8.70 to 10.39 ns after the current crosses the trip, and leaves a reverse peak of 4.83 to 5.21 mA (CI, zcd, schematic). The reverse_current row of the converter at 10 mA (light_load, extracted core) is met at every corner in the same run. Open items are a trip sigma of 3.7 mA over 20 mismatch samples at tt and trips of 14.4 and 22.5 mA at two crossings (pending list, zcd_mismatch and crossings_zcd).

droop and the crossover
-----------------------

At 40 mA the converter runs in DCM, where the duty is 0.13 to 0.16 below the CCM duty at 125 mA, and with a 200 kHz crossover the linear loop alone would sag about 100 mV on the 40 to 125 mA step, against the specification's 60 mV (design review, first reading 1, hand estimate). droop compares fb with a 3 us copy of itself set 4.5 mV lower. While fb falls below that copy and also lies below 1.182 V, droop drives 0.31 uA across C1, into boost and out of the OTA's inverting node, so that vc climbs without a kick through R2. overshoot is its counterpart after a release: while fb stands 11 mV above its own copy and above 1.212 V, it takes 0.52 uA out of C1 the same way (overshoot_trip bench, tt, schematic). droop has its own trip pair, with an offset sigma of 0.671 mV over 30 samples (CI, droop_trip, schematic).

With the first network's 200 kHz crossover the step took more than 10 us to recover and overshot once droop helped (design review, review of the first cut, 6). The loop now crosses at 441 to 498 kHz in CCM at 100 and 125 mA and at 38 to 51 kHz at 10 mA, with 46.8 to 53.4 deg at the worst load of each corner (model bench, every corner, schematic blocks on the extracted core). The second network, with both zeros near 125 kHz, had given only 39.9 to 44.9 deg at 10 mA, and the split zeros of the present one fixed that (design notes). The step deviates by 31.2 to 35.4 mV and recovers in 2.8 to 3.8 us (CI, load_step, extracted core), against the specification's 60 mV and 20 us, but the slow tail that follows still moves Vout 3.2 to 17.2 mV in the 2 us up to 6 us after the step, against 2 mV planned (step_settle, pending list).

Reference and start-up
----------------------

The paper makes its 1.24 V reference with an on-chip bandgap (section II.3 and section IV) and describes no start-up sequence. bodrail takes vref at 0.6 V from the host and expects it to be present from power-up, as the specification's bench supplies it. The first cuts had no soft start, so the host had to ramp vref, and a run at tt with vref present from the start put 2.35 A into the inductor and took Vout to 1.553 V (make powerup, extracted core, second cut). Holding vref low instead stopped the clock, whose thresholds follow vref, so por never released.

The soft start is therefore a change from the published design and from the specification, which names it as later work. After por releases, softstart charges a 3.4 pF cap_cmim with 1/20 of vref over a 600 kOhm rppd string, so the ramp time goes as RC and spreads only with the passives (34.3 to 52.5 us from 0 V to vref at the four corners and the three crossings, softstart bench, schematic). The ramp drives a second PMOS beside ota_fc's non-inverting input, so the lower of the ramp and vref sets the target. pwm_latch's 12 ns reset blank makes a pulse on every clock, so a skip comparator on a 20 ns copy of vc blocks the clock's set while vc lies below about 0.56 V, just under the ramp valley, and while por is low vc is held near 0.524 V by an amplifier that softstart switches onto it. por's lockout now compares an rppd tap of avin with vref, so it rises at 2.857 to 2.868 V and falls at 2.620 to 2.637 V at the four corners and the three crossings (startup bench, por schematic, extracted core), where the first lockout, against a PMOS Vsg, never released at ss_bcs_hot. pgood is no longer por_n buffered. It compares an rppd tap of fb with vref (1.14 V rising, 1.08 V falling) and rises about 5 us after the window, the soft start and por all agree (pgood bench, schematic). With vref present from the start, the power-up at tt now peaks at 1.2031 V with the inductor at most 138.6 mA above the load (make powerup, extracted core).
