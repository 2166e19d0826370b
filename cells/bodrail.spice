* bodrail top cell
.subckt bodrail pvin avin pgnd agnd sw fb vref ftrim0 ftrim1 ftrim2 pgood

* reference, sawtooth and power-on reset
xcore avin agnd vref ftrim0 ftrim1 ftrim2 ramp clk ib_fc ib_pwm ib_zcd ib_droop bias_ok core
xpor avin agnd vref ib_droop bias_ok clk por_n por

* soft start, with the hold of vc and the skip of the clock's set below the ramp valley
xss avin agnd vref ib_droop por_n vc ss skip softstart

* error amplifier, on the lower of vref and ss, with droop and overshoot acting on its integrator
xcomp avin agnd fb vref ss vc ib_fc boost sum compensator
xdroop avin agnd fb vref boost sum ib_droop pgood droop
xover avin agnd fb vref boost sum ib_droop overshoot

* modulator and latches
xpwm avin agnd ramp vc rst ib_pwm pwm_comp
xpwml avin agnd clk rst por_n skip pwm pwm_latch
xzcd avin agnd pvin pgnd sw ib_zcd zc zcd
xzcl avin agnd zc gp gn por_n hold zc_latch

* power good, from fb once the soft start has passed vref
xpg avin agnd fb vref ss ib_droop por_n pgood pgood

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
xw15 ss agnd cparasitic c=30f
xw16 skip agnd cparasitic c=20f
.ends bodrail
