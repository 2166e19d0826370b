Reference and por with vref held at one level: por releases only once the sawtooth runs
.param vr=0

va avin 0 pwl 0 0 1u {vdd}
vpor apor 0 pwl 0 0 1u {vdd}
vref vref 0 {vr}
xcore avin 0 vref 0 0 avin ramp clk ib_fc ib_pwm ib_zcd ib_droop bias_ok core
xpor apor 0 vref ib_droop bias_ok clk por_n por

* consumers' bias diodes, droop's own on ib_droop, which por mirrors
xdfc ib_fc ib_fc avin avin sg13_hv_pmos w=16u l=2u ng=4
xdpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=16u l=2u ng=4
xdzcd ib_zcd ib_zcd avin avin sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avin avin sg13_hv_pmos w=4u l=2u ng=1

* next stages: pwm_comp on ramp, pwm_latch and por on clk
cramp ramp 0 30f
cclk clk 0 20f
cpor por_n 0 20f

.control
tran 2n 10u
meas tran ramp_max_v max v(ramp) from=2u to=10u
meas tran ramp_min_v min v(ramp) from=2u to=10u
meas tran por_n_v find v(por_n) at=9.9u
meas tran bias_ok_v find v(bias_ok) at=9.9u
let por_released = 0
if por_n_v > 1.5
  let por_released = 1
end
print por_released
.endc
.end
