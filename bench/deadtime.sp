deadtime, driver and power stage at 4 MHz with the converter's inductor current at 125 mA

* supply, board wiring and input capacitor as in the converter bench
vin vsrc 0 {vdd}
rsrc vsrc pvin 20m
cin pvin cinr 10u
rcin cinr cinl 5m
lcin cinl 0 0.5n
ravf pvin avf 4.7
cavf avf 0 1u
via avf avin 0

* ammeters for the deadtime logic, the gate drive and the power stage
vad avin avind 0
vpd pvin pvind 0
vps pvin pvins 0

* grounds joined at the board
rpg pgnd 0 5m
rag agnd 0 1m

xdead avind agnd pwm hold gp gn sw dp dn deadtime
xdrv pvind pgnd dp dn gp gn driver
xpow pvins pgnd gp gn sw power_stage

* hold from the zcd and zc_latch as in the converter, biased from bias_beta
xbias avin agnd ib_fc ib_pwm ib_zcd ib_droop ib_saw bias_ok bias_beta
xzcd avin agnd pvins pgnd sw ib_zcd zc zcd
xzcl avin agnd zc gp gn avin hold zc_latch

* pwm from an output buffer sized as in pwm_latch
vpwmb pwmb agnd pulse({vdd} 0 20n 1n 1n 89n 250n)
xbn1 pwm pwmb agnd agnd sg13_hv_nmos w=3u l=0.45u ng=1
xbp1 pwm pwmb avin avin sg13_hv_pmos w=6u l=0.4u ng=1

* top-level wiring
xw1 pwm agnd cparasitic c=20f
xw2 hold agnd cparasitic c=20f
xw3 zc agnd cparasitic c=20f
xw4 dp agnd cparasitic c=30f
xw5 dn agnd cparasitic c=30f
xw6 gp pgnd cparasitic c=300f
xw7 gn pgnd cparasitic c=300f
xw8 sw pgnd cparasitic c=500f

* Inductor current of the converter at 125 mA out, as a triangle: 25 mA where
* the PMOS turns on near 23 ns, 220 mA where it turns off near 113 ns. The
* valley stays above the zcd trip, so the NMOS is turned off by pwm.
* The 1 ns top is there because ngspice drops the fall of a pulse with no width.
vil sw swl 0
il swl 0 pulse(25m 220m 23n 90n 159n 1n 250n)

* Guesses for the start with pwm low, PMOS off and NMOS on. A start from a
* gmin-stepped operating point without them has failed on its first time step.
.nodeset v(gp)={vdd} v(gn)={vdd} v(dp)=0 v(dn)={vdd} v(sw)=0 v(pwm)=0 v(hold)=0 v(zc)=0
+ v(xdead.gnlo)=0 v(xdead.gphin)=0 v(xdead.dpn)={vdd} v(xdead.x2)=0
+ v(xdrv.a1)={vdd} v(xdrv.a2)=0 v(xdrv.b1)=0 v(xdrv.b2)={vdd} v(xdrv.b3)=0
+ v(xbias.vp)={vdd - 1.15} v(xbias.vn)=0.91 v(xbias.st)=0 v(xzcd.vg)=0.73 v(xzcd.v1)=0.81
+ v(xzcd.p1)=1.83 v(xzcd.p2)=1.84 v(xzcd.x)=0.92 v(xzcd.n1)=1.2 v(xzcd.a1)=0.94 v(xzcd.a2)=0.29
+ v(xzcl.zx)={vdd}

* The zc_latch starts cleared. From guesses alone the operating point has
* settled with hold high and sw on the body diode, and the forced inductor
* current then kept the zcd tripped for the whole run (slow_cold).
.ic v(xzcl.q)=0 v(xzcl.qb)={vdd}

* The step limit only acts between the edges, which the truncation error control resolves.
.tran 0.01n 770n 0 0.2n

.control
run

* thresholds from the supply
meas tran vin find v(pvin) at=10n
let vmid = 0.5 * vin
let vlo = 0.1 * vin
let vhi = 0.9 * vin

* third period: sw rises near 523 ns and falls near 612 ns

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
meas tran t_gp_on when v(gp)=$&vhi td=500n fall=1
meas tran t_gp_off when v(gp)=$&vhi td=600n rise=1
meas tran gn_bump max v(gn) from=$&t_gp_on to=600n
meas tran gp_dip min v(gp) from=$&t_gp_off to=700n
let gp_dip_v = vin - gp_dip

* zcd recovery after the NMOS turn-on, to hold against the zc_latch blank
meas tran t_gn when v(gn)=$&vmid rise=1 td=600n
let t_gn20 = t_gn + 20n
meas tran zc_high integ v(zc) from=$&t_gn to=$&t_gn20
let zcd_recovery_ns = 1e9 * zc_high / vin

* Time below -0.5 V on the measured falling edge. The indicator is
* integrated 1 V up so that an edge that never goes that low does not read
* as an empty window, and the rounding left over from that (1e-14 ns) is
* cleared.
let swlow = 1 + (v(sw) lt -0.5)
meas tran swlow_int integ swlow from=600n to=700n
let sw_low_ns = (swlow_int - 100n) * 1e9
if sw_low_ns < 1e-3
  let sw_low_ns = 0
end

* on-resistance where the inductor current is near 100 mA
meas tran vpv_p find v(pvin) at=558n
meas tran vsw_p find v(sw) at=558n
meas tran il_p find i(vil) at=558n
meas tran vsw_n find v(sw) at=712n
meas tran il_n find i(vil) at=712n
let ron_p_ohm = (vpv_p - vsw_p) / il_p
let ron_n_ohm = -vsw_n / il_n

* gate drive over the third and fourth periods, and as an effective gate capacitance
meas tran idrv avg i(vpd) from=520n to=770n
let pgate_mw = idrv * vin * 1e3
let cgate_pf = idrv / (vin * 4e6) * 1e12

* deadtime logic supply current
meas tran ilog avg i(vad) from=520n to=770n
let idead_ua = ilog * 1e6

* power stage loss, and the part of it in reverse conduction with sw below -0.2 V
let pin = v(pvin) * i(vps)
let pout = v(sw) * i(vil)
meas tran pin_avg avg pin from=520n to=770n
meas tran pout_avg avg pout from=520n to=770n
let pstage_mw = (pin_avg - pout_avg) * 1e3
* The average is taken 1 W up so that a loss of exactly zero does not read as an empty window.
let preverse = 1 - v(sw) * i(vil) * (v(sw) lt -0.2)
meas tran preverse_avg avg preverse from=520n to=770n
let pdead_mw = (preverse_avg - 1) * 1e3

* stress on the power devices after the first period
let vdsp = v(pvin) - v(sw)
let vdsn = v(sw) - v(pgnd)
let vgsp = abs(v(pvin) - v(gp))
let vgsn = abs(v(gn) - v(pgnd))
let vgdp = abs(v(gp) - v(sw))
let vgdn = abs(v(gn) - v(sw))
meas tran vdsp_peak max vdsp from=270n to=770n
meas tran vdsn_peak max vdsn from=270n to=770n
meas tran vgsp_peak max vgsp from=270n to=770n
meas tran vgsn_peak max vgsn from=270n to=770n
meas tran vgdp_peak max vgdp from=270n to=770n
meas tran vgdn_peak max vgdn from=270n to=770n
meas tran vsw_low min v(sw) from=270n to=770n
meas tran gn_low min v(gn) from=270n to=770n

* sw excursions above pvin and below ground
let swover = v(sw) - v(pvin)
meas tran swover_peak max swover from=270n to=770n
let sw_over_vin_v = max(0, swover_peak)
let sw_under_gnd_v = max(0, -vsw_low)

echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "sw_low_ns = $&sw_low_ns"
echo "edge_gp_ns = $&edge_gp_ns"
echo "edge_gn_ns = $&edge_gn_ns"
echo "gn_bump_v = $&gn_bump"
echo "gp_dip_v = $&gp_dip_v"
echo "zcd_recovery_ns = $&zcd_recovery_ns"
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "pgate_mw = $&pgate_mw"
echo "cgate_pf = $&cgate_pf"
echo "idead_ua = $&idead_ua"
echo "pstage_mw = $&pstage_mw"
echo "pdead_mw = $&pdead_mw"
echo "vds_pmos_max_v = $&vdsp_peak"
echo "vds_nmos_max_v = $&vdsn_peak"
echo "vgs_pmos_max_v = $&vgsp_peak"
echo "vgs_nmos_max_v = $&vgsn_peak"
echo "vgd_pmos_max_v = $&vgdp_peak"
echo "vgd_nmos_max_v = $&vgdn_peak"
echo "vsw_min_v = $&vsw_low"
echo "gn_min_v = $&gn_low"
echo "sw_over_vin_v = $&sw_over_vin_v"
* print, because echo joins "gnd = " into "gnd="
print sw_under_gnd_v
.endc
