zcd trip and turn-off through zc_latch, deadtime, driver and power stage

* supplies: zcd on its own avin source so that its current can be read
va avin 0 {vdd}
vaz avinz 0 {vdd}
vpv pvin 0 {vdd}

xzcd avinz 0 pvin 0 sw ibz zc zcd
xzcl avin 0 zc gp gn por_n hold zc_latch
xdead avin 0 pwm hold gp gn dp dn deadtime
xdrv pvin 0 dp dn gp gn driver
xpow pvin 0 gp gn sw power_stage

* stands in for bias_beta
iibz ibz 0 10u

* top-level wiring
xw1 pwm 0 cparasitic c=20f
xw2 hold 0 cparasitic c=20f
xw3 zc 0 cparasitic c=20f
xw4 dp 0 cparasitic c=30f
xw5 dn 0 cparasitic c=30f
xw6 gp 0 cparasitic c=300f
xw7 gn 0 cparasitic c=300f
xw8 sw 0 cparasitic c=500f

* inductor into a 1.2 V output: while the NMOS conducts the current falls
* at Vout/L = 1.2 mA/ns, and it rings freely once both switches are off
vil sw swl 0
lout swl lx 1u
rdcr lx vout 50m
vout vout 0 {1.2 + 0}

* por released at 20 ns, one 30 ns PMOS pulse that brings the current to
* about 60 mA, then the NMOS conducts until the zcd trips
vpor por_n 0 pwl(0 0 20n 0 21n {vdd})
vpwm pwm 0 pwl(0 0 50n 0 50.5n {vdd} 80n {vdd} 80.5n 0)

* static trip: a second zcd on a power stage held with the NMOS on,
* its forward current swept down from 30 mA
vaz2 avinz2 0 {vdd}
xzcd2 avinz2 0 pvin 0 sw2 ibz2 zc2 zcd
iibz2 ibz2 0 10u
xpow2 pvin 0 pvin pvin sw2 power_stage
isw2 sw2 0 30m

* the operating point needs help at fast_cold
.nodeset v(sw)=1.2 v(gn)=0 v(gp)={vdd} v(hold)={vdd} v(dp)=0 v(dn)=0 v(zc)={vdd}

.tran 0.01n 250n 0 0.05n

.control
run

meas tran vin find v(pvin) at=10n
let vmid = 0.5 * vin

* NMOS on and off, gate at mid supply
meas tran t_on when v(gn)=$&vmid rise=1
meas tran t_off when v(gn)=$&vmid fall=1

* zc recovers after the turn-on, then rises at the trip
meas tran t_rec when v(zc)=$&vmid fall=1 td=80n
meas tran t_zc when v(zc)=$&vmid rise=1 td=$&t_rec
meas tran i_trip find i(vil) at=$&t_zc
let trip_ma = 1e3 * i_trip
let zc_recover_ns = 1e9 * (t_rec - t_on)

* zero crossing of the inductor current against the NMOS turn-off;
* negative means the NMOS was already off at the crossing
meas tran t_zero when i(vil)=0 fall=1 td=80n
let zc_to_off_ns = 1e9 * (t_off - t_zero)
meas tran i_off find i(vil) at=$&t_off
let i_off_ma = 1e3 * i_off

* reverse current after the turn-off, ringing included
meas tran i_min min i(vil) from=$&t_off to=250n
let reverse_peak_ma = -1e3 * i_min

* zcd current while the NMOS conducts, before the trip
let t_a = t_on + 5n
meas tran iz avg i(vaz) from=$&t_a to=$&t_zc
let izcd_ua = -1e6 * iz

echo "trip_ma = $&trip_ma"
echo "zc_to_off_ns = $&zc_to_off_ns"
echo "reverse_peak_ma = $&reverse_peak_ma"
echo "izcd_ua = $&izcd_ua"
echo "i_off_ma = $&i_off_ma"
echo "zc_recover_ns = $&zc_recover_ns"

* static trip, and the zcd current at 30 mA where no stage is switching
dc isw2 30m 0 -0.05m
let vmd = 0.5 * v(pvin)[0]
meas dc i_dc when v(zc2)=$&vmd rise=1
let trip_dc_ma = 1e3 * i_dc
let izcd_dc_ua = -1e6 * i(vaz2)[0]

echo "trip_dc_ma = $&trip_dc_ma"
echo "izcd_dc_ua = $&izcd_dc_ua"
.endc
