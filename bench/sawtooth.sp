Sawtooth frequency, levels and reset pulse of the core
.param code=4

va avin 0 pwl 0 0 0.5u {vdd}
vload load 0 pwl 0 0 0.5u {vdd}

* vref from the host through its source impedance
vhost host 0 {0.6 + 0}
rhost host vref 1k
chost vref 0 2p

* trim pins through resistors, code = 4*ftrim2 + 2*ftrim1 + ftrim0
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*floor(code/4)}
rt0 t0 ftrim0 10k
rt1 t1 ftrim1 10k
rt2 t2 ftrim2 10k

xcore avin 0 vref ftrim0 ftrim1 ftrim2 ramp clk ib_fc ib_pwm ib_zcd ib_droop bias_ok core

* consumers' bias diodes, fed apart so that avin carries the core alone
xdfc ib_fc ib_fc load load sg13_hv_pmos w=16u l=2u ng=4
xdpwm ib_pwm ib_pwm load load sg13_hv_pmos w=16u l=2u ng=4
xdzcd ib_zcd ib_zcd load load sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop load load sg13_hv_pmos w=16u l=2u ng=4

* pwm_comp input and wire on ramp, pwm_latch and por on clk
cramp ramp 0 30f
cclk clk 0 20f

.control
* Six periods after 2.5 us, which still fit at the slowest code of the slow corners: code 0
* at slow_hot ends them near 4.9 us. The reset is resolved by the truncation error control,
* so the step limit only keeps ten steps on each ramp.
tran 1n 5.5u 0 25n
meas tran t1 when v(clk)=1.5 rise=1 td=2.5u
meas tran t2 when v(clk)=1.5 rise=7 td=2.5u
let fsw_mhz = 6/(t2 - t1)/1e6
print fsw_mhz
meas tran ramp_min_v min v(ramp) from=t1 to=t2
meas tran ramp_max_v max v(ramp) from=t1 to=t2
meas tran wclk trig v(clk) val=1.5 rise=1 td=2.5u targ v(clk) val=1.5 fall=1 td=t1
let reset_ns = wclk*1e9
print reset_ns
meas tran iavin avg i(va) from=t1 to=t2
let isaw_ua = -iavin*1e6
print isaw_ua
.endc
.end
