Reference start-up and power-on reset on the fast VIN ramp, waveforms for the datasheet
.param tramp=1u

* core and por as in bench/startup.sp, VIN up in 1 us
va avin 0 pwl 0 0 {tramp} {vdd}
vpor apor 0 pwl 0 0 {tramp} {vdd}
vref vref 0 {0.6 + 0}
xcore avin 0 vref 0 0 avin ramp clk ib_fc ib_pwm ib_zcd ib_droop bias_ok core
xpor apor 0 vref ib_droop bias_ok clk por_n por

* consumers' bias diodes, droop's own on ib_droop, which por mirrors
vfc ib_fc dfc 0
xdfc dfc dfc avin avin sg13_hv_pmos w=16u l=2u ng=4
xdpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=16u l=2u ng=4
xdzcd ib_zcd ib_zcd avin avin sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avin avin sg13_hv_pmos w=4u l=2u ng=1

* next stages
cramp ramp 0 30f
cclk clk 0 20f
cpor por_n 0 20f

.save v(avin) v(bias_ok) v(por_n) i(vfc)

.control
tran 2n 8u

* waveforms into the run's folder
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup_waves.txt v(avin) i(vfc) v(bias_ok) v(por_n)

meas tran ifc find i(vfc) at=7.9u
meas tran vok find v(bias_ok) at=7.9u
let iref_ua = abs(ifc)*1e6
let bias_ok_v = vok
print iref_ua
print bias_ok_v
.endc
.end
