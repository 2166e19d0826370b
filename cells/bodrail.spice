* bodrail top cell
.subckt bodrail pvin avin pgnd agnd sw fb vref ftrim0 ftrim1 ftrim2 pgood

* reference, sawtooth and power-on reset
xcore avin agnd vref ftrim0 ftrim1 ftrim2 ramp clk ib_fc ib_pwm ib_zcd ib_droop bias_ok core
xpor avin agnd bias_ok clk por_n por

* error amplifier, with droop and overshoot acting on its integrator
xcomp avin agnd fb vref vc ib_fc por_n boost sum compensator
xdroop avin agnd fb vref boost sum ib_droop droop
xover avin agnd fb vref boost sum ib_droop overshoot

* modulator and latches
xpwm avin agnd ramp vc rst ib_pwm pwm_comp
xpwml avin agnd clk rst por_n pwm pwm_latch
xzcd avin agnd pvin pgnd sw ib_zcd zc zcd
xzcl avin agnd zc gp gn por_n hold zc_latch

* power-good output, por_n buffered for the pin
xpg1n pgb por_n agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xpg1p pgb por_n avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xpg2n pgood pgb agnd agnd sg13_hv_nmos w=4u l=0.45u ng=1
xpg2p pgood pgb avin avin sg13_hv_pmos w=8u l=0.4u ng=1

* power path
xdead avin agnd pwm hold gp gn sw dp dn deadtime
xdrv pvin pgnd dp dn gp gn driver
xpow pvin pgnd gp gn sw power_stage

* DCM ring damper, returned to the output through the sense pin
xdamp avin agnd pgnd hold clk pwm sw fb ring_damper

* wiring between blocks
xw1 ramp agnd cparasitic c=30f
xw2 clk agnd cparasitic c=30f
xw3 vc agnd cparasitic c=40f
xw4 rst agnd cparasitic c=20f
xw5 pwm agnd cparasitic c=20f
xw6 hold agnd cparasitic c=20f
xw7 zc agnd cparasitic c=20f
xw8 dp agnd cparasitic c=30f
xw9 dn agnd cparasitic c=30f
xw10 gp pgnd cparasitic c=300f
xw11 gn pgnd cparasitic c=300f
xw12 sw pgnd cparasitic c=500f
xw13 por_n agnd cparasitic c=40f
xw14 fb agnd cparasitic c=100f
.ends bodrail
