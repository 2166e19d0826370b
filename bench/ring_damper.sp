ring_damper on the sw ring after the zcd turn-off, at 10 mA in DCM

* supplies; the damper on its own avin so that its gate drive can be read
va avin 0 {vdd}
vad avin avind 0
vpv pvin 0 {vdd}

* power path with the damper
xzcd avin 0 pvin 0 sw ibz zc zcd
xzcl avin 0 zc gp gn por_n hold zc_latch
xdead avin 0 pwm hold gp gn sw dp dn deadtime
xdrv pvin 0 dp dn gp gn driver
xpow pvin 0 gp gn sw power_stage
xdamp avind 0 0 hold clk pwm swd outd ring_damper

* ammeters at the damper's sw and out pins
vds sw swd 0
vdo vout outd 0

* A copy of the power path with its damper held off, for the undamped ring, is left out to halve the run.

* a third damper held on, for its resistance at a DC sw
xdamp3 avin 0 0 avin 0 0 sw3 vout ring_damper
vsw3 sw3 0 1.2

* reference, one output for the zcd and the others in diode loads
xbias avin 0 ib_fc ib_pwm ibz ib_droop ib_saw bias_ok bias_beta
xdfc ib_fc ib_fc avin avin sg13_hv_pmos w=16u l=2u ng=4
xdpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avin avin sg13_hv_pmos w=16u l=2u ng=4
xdsaw ib_saw ib_saw avin avin sg13_hv_pmos w=16u l=2u ng=4
cok bias_ok 0 10f

* top-level wiring
xw1 pwm 0 cparasitic c=40f
xw2 clk 0 cparasitic c=20f
xw3 hold 0 cparasitic c=20f
xw4 zc 0 cparasitic c=20f
xw5 dp 0 cparasitic c=30f
xw6 dn 0 cparasitic c=30f
xw7 gp 0 cparasitic c=300f
xw8 gn 0 cparasitic c=300f
xw9 sw 0 cparasitic c=500f

* inductor into a 1.2 V output
vil sw swl 0
lout swl lx 1u
rdcr lx vout 50m
vout vout 0 {1.2 + 0}

* por released at 20 ns
vpor por_n 0 pwl(0 0 20n 0 21n {vdd})

* A 30 ns PMOS pulse every 250 ns, as the converter gives at 10 mA. The
* inductor peaks near 60 mA and the zcd turns the NMOS off. pwm comes from an
* output buffer sized as in pwm_latch.
vpwmb pwmb 0 pulse({vdd} 0 50n 0.5n 0.5n 29.5n 250n)
xbn1 pwm pwmb 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xbp1 pwm pwmb avin avin sg13_hv_pmos w=6u l=0.4u ng=1

* clk high for 7 ns before each pwm rise, through an inverter pair
vclka clka 0 pulse(0 {vdd} 43n 0.5n 0.5n 6.5n 250n)
xcn1 clkb clka 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xcp1 clkb clka avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xcn2 clk clkb 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xcp2 clk clkb avin avin sg13_hv_pmos w=6u l=0.4u ng=1

* start as in the zcd bench, both switches off and sw at Vout
.nodeset v(sw)=1.2 v(gn)=0 v(gp)={vdd} v(hold)={vdd} v(dp)=0 v(dn)=0 v(zc)=0
.nodeset v(xbias.vp)={vdd - 1.15} v(xbias.vn)=0.91 v(xbias.st)=0

* The edges are resolved by the truncation error control. The step limit is for the damped
* ring, whose peak reads high when it is sampled at 0.5 ns.
.tran 0.01n 800n 0 0.2n

.control
run
meas tran vin find v(pvin) at=10n
let vmid = 0.5 * vin
let vgp_on = vin - 0.5

* third period, from the clock rise near 543 ns to the next near 793 ns
meas tran t_clk when v(clk)=$&vmid rise=1 td=530n
meas tran t_next when v(clk)=$&vmid rise=1 td=780n

* PMOS turn-on and the zcd's NMOS turn-off
meas tran t_gp when v(gp)=$&vgp_on fall=1 td=$&t_clk
meas tran t_off when v(gn)=$&vmid fall=1 td=$&t_gp

* Lead of the damper's turn-off over the PMOS turn-on, from the later of
* its two switch gates
meas tran t_dn when v(xdamp.gn_d)=$&vmid fall=1 td=$&t_clk
meas tran t_dp when v(xdamp.gp_d)=$&vmid rise=1 td=$&t_clk
let lead_ns = 1e9 * (t_gp - max(t_dn, t_dp))

* Damper current at its out pin while either power switch is on. The sw pin
* also carries the charge of the damper's own capacitance, which belongs to
* the capacitance of sw; it is printed as on_sw_ua.
let both_off = (v(gp) gt vgp_on) * (v(gn) lt 0.5)
let ion = abs(i(vdo)) * (1 - both_off)
let ion_sw = abs(i(vds)) * (1 - both_off)
meas tran ion_max max ion from=$&t_clk to=$&t_next
meas tran ion_sw_max max ion_sw from=$&t_clk to=$&t_next
let on_conduct_ua = 1e6 * ion_max
let on_sw_ua = 1e6 * ion_sw_max

* ring left 30 ns after the NMOS turn-off, until the next clock
let t_r = t_off + 30n
let ring = abs(v(sw) - v(vout))
meas tran peak max ring from=$&t_r to=$&t_next

* energy that the damper takes over the period at its sw and out pins, and
* from its avin for the gate drive; loss_pj is the sum
let pd = v(swd) * i(vds) + v(outd) * i(vdo)
meas tran e_pins integ pd from=$&t_clk to=$&t_next
meas tran i_drv avg i(vad) from=$&t_clk to=$&t_next
let pins_pj = 1e12 * e_pins
let drive_pj = 1e12 * i_drv * vin * (t_next - t_clk)
let loss_pj = pins_pj + drive_pj
let loss_mw = loss_pj * 4e6 * 1e-9

* from the NMOS turn-off (gn at 0.5 V) to the damper's NMOS gate at mid supply
meas tran t_gn when v(gn)=0.5 fall=1 td=$&t_gp
meas tran t_on when v(xdamp.gn_d)=$&vmid rise=1 td=$&t_gp
let on_gap_ns = 1e9 * (t_on - t_gn)

* stress on the series PMOS
let vds_mp = abs(v(xdamp.mid) - v(xdamp.x))
let vgd_mp = abs(v(xdamp.gp_d) - v(xdamp.mid))
meas tran vds_mp_max max vds_mp from=$&t_clk to=$&t_next
meas tran vgd_mp_max max vgd_mp from=$&t_clk to=$&t_next
meas tran vsw_min min v(sw) from=$&t_clk to=$&t_next

echo "on_conduct_ua = $&on_conduct_ua"
echo "on_sw_ua = $&on_sw_ua"
echo "lead_ns = $&lead_ns"
echo "ring_peak_v = $&peak"
echo "pins_pj = $&pins_pj"
echo "drive_pj = $&drive_pj"
echo "loss_pj = $&loss_pj"
echo "loss_mw = $&loss_mw"
echo "on_gap_ns = $&on_gap_ns"
echo "vds_mp_max_v = $&vds_mp_max"
echo "vgd_mp_max_v = $&vgd_mp_max"
echo "vsw_min_v = $&vsw_min"

* resistance of the damper held on, sw 1 V below and above out
dc vsw3 0.2 2.2 2
let r_lo = (v(vout)[0] - v(sw3)[0]) / i(vsw3)[0]
let r_hi = (v(vout)[1] - v(sw3)[1]) / i(vsw3)[1]
let s_lo = (v(vout)[0] - v(xdamp3.mid)[0]) / i(vsw3)[0]
let s_hi = (v(vout)[1] - v(xdamp3.mid)[1]) / i(vsw3)[1]
echo "damper_ohm_below = $&r_lo"
echo "damper_ohm_above = $&r_hi"
echo "switch_ohm_below = $&s_lo"
echo "switch_ohm_above = $&s_hi"
.endc
