pwm_comp delay at 20 mV overdrive, and the minimum on-time of pwm_latch

* separate supplies so that one comparator's current can be read
va avin 0 {vdd}
vac avinc 0 {vdd}

* two comparators, vc held at 0.55 V and 0.9 V
xc1 avinc 0 inp1 inn1 out1 ib1 pwm_comp
xc2 avin 0 inp2 inn2 out2 ib2 pwm_comp

* reference, one output for each comparator and the others in diode loads
xbias avin 0 ib_fc ib1 ib2 ib_droop ib_saw bias_ok bias_beta
xdfc ib_fc ib_fc avin avin sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avin avin sg13_hv_pmos w=16u l=2u ng=4
xdsaw ib_saw ib_saw avin avin sg13_hv_pmos w=16u l=2u ng=4
cok bias_ok 0 10f
.nodeset v(xbias.vp)={vdd - 1.15} v(xbias.vn)=0.91 v(xbias.st)=0

* vc source impedance: the compensator output through its network
vn1 vc1 0 {0.55 + 0}
rn1 vc1 inn1 20k
cn1 inn1 0 2p
vn2 vc2 0 {0.9 + 0}
rn2 vc2 inn2 20k
cn2 inn2 0 2p

* ramp input stepping 20 mV through each level with a 1 ns edge
vp1 inp1 0 pwl(0 0.53 200n 0.53 201n 0.57 400n 0.57 401n 0.53)
vp2 inp2 0 pwl(0 0.88 200n 0.88 201n 0.92 400n 0.92 401n 0.88)

* each output loaded by the rst input of a pwm_latch, held reset by
* por_n until 20 ns so that the operating point finds them defined
xl1 avin 0 0 out1 por_n 0 pwm1 pwm_latch
xl2 avin 0 0 out2 por_n 0 pwm2 pwm_latch
vpor por_n 0 pwl(0 0 20n 0 21n {vdd})
xw1 out1 0 cparasitic c=20f
xw2 out2 0 cparasitic c=20f

* minimum on-time: clk pulse, rst already high
xl3 avin 0 clk3 avin por_n 0 pwm3 pwm_latch
vclk3 clk3 0 pulse(0 {vdd} 100n 0.5n 0.5n 5n 250n)
xw3 pwm3 0 cparasitic c=20f

.tran 0.01n 600n 0 0.1n

.control
run

meas tran vin find v(avin) at=10n
let vmid = 0.5 * vin

* delay from the input crossing the vc level to out at mid supply
meas tran d1r trig v(inp1) val=0.55 rise=1 targ v(out1) val=$&vmid rise=1
meas tran d1f trig v(inp1) val=0.55 fall=1 targ v(out1) val=$&vmid fall=1
meas tran d2r trig v(inp2) val=0.9 rise=1 targ v(out2) val=$&vmid rise=1
meas tran d2f trig v(inp2) val=0.9 fall=1 targ v(out2) val=$&vmid fall=1
let delay_055_ns = 1e9 * max(d1r, d1f)
let delay_09_ns = 1e9 * max(d2r, d2f)

* comparator current in each output state, the larger one
meas tran ilo avg i(vac) from=150n to=195n
meas tran ihi avg i(vac) from=350n to=395n
let ipwm_ua = -1e6 * min(ilo, ihi)

meas tran ton trig v(pwm3) val=$&vmid rise=2 targ v(pwm3) val=$&vmid fall=2
let min_on_ns = 1e9 * ton

echo "delay_055_ns = $&delay_055_ns"
echo "delay_09_ns = $&delay_09_ns"
echo "ipwm_ua = $&ipwm_ua"
echo "min_on_ns = $&min_on_ns"
.endc
