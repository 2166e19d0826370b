* Type-III compensator around ota_fc, with the fb divider
.subckt compensator avin agnd fb vref ss vc ib boost inn

* divider, 250k a leg
* Each leg is four equal 2 um segments (3870 um2) so the two legs can be
* interleaved and the ratio holds to the Vout budget.
xrt1 fb t1 agnd rppd w=2u l=483.4u b=0
xrt2 t1 t2 agnd rppd w=2u l=483.4u b=0
xrt3 t2 t3 agnd rppd w=2u l=483.4u b=0
xrt4 t3 inn agnd rppd w=2u l=483.4u b=0
xrb1 inn b1 agnd rppd w=2u l=483.4u b=0
xrb2 b1 b2 agnd rppd w=2u l=483.4u b=0
xrb3 b2 b3 agnd rppd w=2u l=483.4u b=0
xrb4 b3 agnd agnd rppd w=2u l=483.4u b=0

* error amplifier
xota avin agnd vref ss inn vc ib ota_fc

* integrator and first zero
* Rtop (C1 + C2) near 1.3 us integrates at about 120 kHz, and R2 C1 puts the first zero near 55 kHz.
* The zeros are split, one well below the 107 kHz LC resonance and one well above it: with both near
* 125 kHz the DCM loop at 10 mA crossed near 50 kHz with 43 deg, and 40 deg at fast_cold, where the
* passives move the zeros 25% up. The integrator still carries vc through the DCM to CCM jump of a
* 40 to 125 mA step (about 0.11 V) in a few microseconds. Integrating at 83 kHz, the step dipped
* 45 mV at slow_cold and had not settled 9.5 us later.
xr2 vc boost agnd rppd w=1u l=2102u b=0
xc1 boost inn cap_cmim w=58.95u l=58.95u

* high-frequency pole, near 2.1 MHz with ota_fc's own roll-off
* C2 also holds vc against the ramp's reset, which kicks vc down through pwm_comp's input pair
* just before each clock. With 69 fF the kick reached 100 mV at fast_cold, vc sat below the
* ramp valley as each pulse began, and the 10 mA load ran at the 10 ns minimum on-time.
xc2 vc inn cap_cmim w=9.35u l=9.35u

* second zero near 200 kHz, pole near 8 MHz to give back the phase that C2 takes
xr3 fb n3 agnd rppd w=1u l=23.2u b=0
xc3 n3 inn cap_cmim w=45.7u l=45.7u

* wiring and the bottom plates of c1 and c3
xcw1 inn agnd cparasitic c=100f
xcw2 vc agnd cparasitic c=20f
xcw3 boost agnd cparasitic c=20f
.ends compensator
