zcd trip and turn-off through zc_latch, deadtime, driver and power stage

* supplies: zcd on its own avin source so that its current can be read
va avin 0 {vdd}
vaz avinz 0 {vdd}
vpv pvin 0 {vdd}

xzcd avinz 0 pvin 0 sw ibz zc zcd
xzcl avin 0 zc gp gn por_n hold zc_latch
xdead avin 0 pwm hold gp gn sw dp dn deadtime
xdrv pvin 0 dp dn gp gn driver
xpow pvin 0 gp gn sw power_stage

* reference, one output for each zcd and the others in diode loads
xbias avin 0 ib_fc ibz2 ibz ib_droop ib_saw bias_ok bias_beta
xdfc ib_fc ib_fc avin avin sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avin avin sg13_hv_pmos w=16u l=2u ng=4
xdsaw ib_saw ib_saw avin avin sg13_hv_pmos w=16u l=2u ng=4
cok bias_ok 0 10f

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
xpow2 pvin 0 pvin pvin sw2 power_stage
isw2 sw2 0 30m

* the operating point needs help at fast_cold; zc starts low because sw
* sits at Vout, where the zcd is held untripped
.nodeset v(sw)=1.2 v(gn)=0 v(gp)={vdd} v(hold)={vdd} v(dp)=0 v(dn)=0 v(zc)=0
.nodeset v(xbias.vp)={vdd - 1.15} v(xbias.vn)=0.91 v(xbias.st)=0

.tran 0.01n 250n 0 0.05n

.control
run
meas tran vin find v(pvin) at=10n
let vmid = 0.5 * vin

* NMOS on and off, gate at mid supply
meas tran t_on when v(gn)=$&vmid rise=1
meas tran t_off when v(gn)=$&vmid fall=1

* The first zc rise after the NMOS turn-on is the trip. A rise inside the
* blank counts too, so a glitch shows up here as a trip at a high current.
meas tran t_zc when v(zc)=$&vmid rise=1 td=$&t_on
meas tran i_trip find i(vil) at=$&t_zc
let trip_ma = 1e3 * i_trip

* time that zc spends high between the NMOS turn-on and the trip, which
* must end inside the zc_latch blank
let t_b = t_zc - 0.5n
meas tran zc_int integ v(zc) from=$&t_on to=$&t_b
let zc_recover_ns = 1e9 * zc_int / vin
if zc_recover_ns < 0
  let zc_recover_ns = 0
end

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

* Back on the transient: zc rises trip_lag_ns and the NMOS turns off
* trip_to_off_ns after the inductor current crosses the static trip. That
* crossing comes before the zero crossing, so trip_to_off_ns bounds the
* time from the zero crossing to the turn-off from above.
set idc = "$&i_dc"
setplot tran1
meas tran t_static when i(vil)=$idc fall=1 td=$&t_on
let trip_lag_ns = 1e9 * (t_zc - t_static)
let trip_to_off_ns = 1e9 * (t_off - t_static)
echo "trip_lag_ns = $&trip_lag_ns"
echo "trip_to_off_ns = $&trip_to_off_ns"
.endc
