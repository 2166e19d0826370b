* Reference and sawtooth, laid out as one cell
.subckt core avin agnd vref ftrim0 ftrim1 ftrim2 ramp clk ib_fc ib_pwm ib_zcd ib_droop bias_ok
xbias avin agnd ib_fc ib_pwm ib_zcd ib_droop ib_saw bias_ok bias_beta
xsaw avin agnd vref ib_saw ftrim0 ftrim1 ftrim2 ramp clk sawtooth
.ends core
