deadtime, driver and power stage at 4 MHz with 100 mA out of sw

* supplies: driver on its own pvin source to separate the gate drive
va avin 0 {vdd}
vpv pvin 0 {vdd}
vpd pvind 0 {vdd}

xdead avin 0 pwm hold gp gn dp dn deadtime
xdrv pvind 0 dp dn gp gn driver
xpow pvin 0 gp gn sw power_stage

* top-level wiring
xw1 pwm 0 cparasitic c=20f
xw2 hold 0 cparasitic c=20f
xw3 dp 0 cparasitic c=30f
xw4 dn 0 cparasitic c=30f
xw5 gp 0 cparasitic c=300f
xw6 gn 0 cparasitic c=300f
xw7 sw 0 cparasitic c=500f

* inductor current held at 100 mA out of sw
il sw 0 100m

* pwm at 4 MHz, duty 0.36, hold low
vpwm pwm 0 pulse(0 {vdd} 20n 1n 1n 89n 250n)
vh hold 0 0

.tran 0.01n 770n 0 0.05n

.control
run

* thresholds from the supply
meas tran vin find v(pvin) at=10n
let vmid = 0.5 * vin
let vlo = 0.1 * vin
let vhi = 0.9 * vin

* third period: sw rises near 521 ns and falls near 611 ns

* non-overlap, gate to gate at mid supply
meas tran dead_rise trig v(gn) val=$&vmid td=500n fall=1 targ v(gp) val=$&vmid td=500n fall=1
meas tran dead_fall trig v(gp) val=$&vmid td=600n rise=1 targ v(gn) val=$&vmid td=600n rise=1
let dead_rise_ns = dead_rise * 1e9
let dead_fall_ns = dead_fall * 1e9

* 10-90 % edges at the power gates, the slower of rise and fall
meas tran gp_fall trig v(gp) val=$&vhi td=500n fall=1 targ v(gp) val=$&vlo td=500n fall=1
meas tran gp_rise trig v(gp) val=$&vlo td=600n rise=1 targ v(gp) val=$&vhi td=600n rise=1
meas tran gn_fall trig v(gn) val=$&vhi td=500n fall=1 targ v(gn) val=$&vlo td=500n fall=1
meas tran gn_rise trig v(gn) val=$&vlo td=600n rise=1 targ v(gn) val=$&vhi td=600n rise=1
let edge_gp_ns = 1e9 * max(gp_fall, gp_rise)
let edge_gn_ns = 1e9 * max(gn_fall, gn_rise)

* gate bounce through the Miller capacitance while sw slews
meas tran t_gn_off when v(gn)=$&vlo td=500n fall=1
meas tran t_gp_off when v(gp)=$&vhi td=600n rise=1
meas tran gn_bump_v max v(gn) from=$&t_gn_off to=600n
meas tran gp_dip min v(gp) from=$&t_gp_off to=700n
let gp_dip_v = vin - gp_dip

* on-resistance in the middle of each phase of the third period
meas tran vsw_p find v(sw) at=565n
meas tran vsw_n find v(sw) at=700n
let ron_p_ohm = (vin - vsw_p) / 0.1
let ron_n_ohm = -vsw_n / 0.1

* gate drive power over the third and fourth periods
meas tran idrv avg i(vpd) from=520n to=770n
let pgate_mw = -idrv * vin * 1e3

* deadtime logic supply current
meas tran ilog avg i(va) from=520n to=770n
let idead_ua = -ilog * 1e6

* largest stress on the power devices after the first period
let vdsp = v(pvin) - v(sw)
let vdsn = v(sw)
let vgdp = v(sw) - v(gp)
let vdgp = v(gp) - v(sw)
let vdgn = v(sw) - v(gn)
let vgdn = v(gn) - v(sw)
meas tran vdsp_max max vdsp from=270n to=770n
meas tran vdsn_max max vdsn from=270n to=770n
meas tran vgdp_max max vdgp from=270n to=770n
meas tran vdgn_max max vdgn from=270n to=770n
meas tran vgdn_max max vgdn from=270n to=770n
meas tran vsw_min min v(sw) from=270n to=770n
let vds_max_v = max(vdsp_max, vdsn_max)
let vgd_max_v = max(vgdp_max, max(vdgn_max, vgdn_max))

echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "edge_gp_ns = $&edge_gp_ns"
echo "edge_gn_ns = $&edge_gn_ns"
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "pgate_mw = $&pgate_mw"
echo "idead_ua = $&idead_ua"
echo "vds_max_v = $&vds_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vsw_min_v = $&vsw_min"
echo "gp_dip_v = $&gp_dip_v"
.endc
