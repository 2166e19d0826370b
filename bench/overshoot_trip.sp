overshoot trip point, gate threshold, steady state and load release

* supplies and reference, overshoot on its own source so that its current can be read
va avin 0 {vdd}
vad avind 0 {vdd}
vao avino 0 {vdd}
vr vrs 0 {0.6 + 0}
rvr vrs vref 1k

* reference, with its other outputs in diode loads
xbias avin 0 ib_fc ib_pwm ib_zcd ib ib_saw bias_ok bias_beta
xdfc ib_fc ib_fc avin avin sg13_hv_pmos w=16u l=2u ng=4
xdpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=16u l=2u ng=4
xdzcd ib_zcd ib_zcd avin avin sg13_hv_pmos w=16u l=2u ng=4
xdsaw ib_saw ib_saw avin avin sg13_hv_pmos w=16u l=2u ng=4
cok bias_ok 0 10f
.nodeset v(xbias.vp)={vdd - 1.15} v(xbias.vn)=0.91 v(xbias.st)=0

* fb from the output node
* Every window that must stay quiet sits at 1.206 V or below, above the
* highest steady Vout (1.2035 V). The ripple is taken off the PWL, so its
* tops stay at the PWL level.
*   0 to 10 us     steady at 1.206 V
*   10 to 20 us    undershoot to 1.158 V and held
*   20 to 40 us    return at 12 mV/us to 1.206 V and held, which trips
*                  while the gate holds overshoot off
*   0 to 40 us     4 mV of ripple at 4 MHz
*   40 to 52 us    down to 1.2 V, held for the copy to settle
*   52 to 70 us    release at 10 mV/us to 1.23 V and held
*   70 to 85 us    fall back to 1.2 V at 10 mV/us and held
*   85 to 135 us   slow rise at 0.5 mV/us to 1.225 V, which finds the gate
vfb fbs 0 pwl(0 1.206 10u 1.206 12u 1.158 20u 1.158 24u 1.206 40u 1.206 41u 1.2 52u 1.2 55u 1.23 70u 1.23 73u 1.2 85u 1.2 135u 1.225 136u 1.225)
vrip fbs fbr pulse(0 4m 0 125n 125n 0 250n 160)
rfb fbr fb 0.5

* the integrator capacitor's plates held at their working levels; the overshoot current is i(vvc)
vvc vcs 0 0.9
rvc vc vcs 1k
vsm sums 0 {0.6 + 0}
rsm sum sums 1k

xo avino 0 fb vref vc sum ib overshoot

* droop is placed as in the chip, so that its own diode biases ib. Its
* plates go to a dummy pair of their own, so that i(vvc) is overshoot's alone.
vdvc dvcs 0 0.9
rdvc dvc dvcs 1k
vdsm dsums 0 {0.6 + 0}
rdsm dsum dsums 1k
xd avind 0 fb vref dvc dsum ib avind droop

.nodeset v(xd.vn)=1.1 v(xd.seln)=0 v(xd.vgn)=0
.nodeset v(xo.vn)=0.9 v(xo.seln)=0 v(xo.vgn)=0

.control
save v(fb) v(avin) i(vvc) i(vsm) i(vao) v(xo.tn) v(xo.gn)
tran 5n 136u 0 10n

meas tran vin find v(avin) at=1u
let vmid = 0.5 * vin
let iout = -i(vvc)
let iout_abs = abs(iout)
let isum = i(vsm)

* trip, turn-on and gate points as the lowest fb at which each is on
* A stage that never turns on reads 2 V, and one stuck on reads the
* window's lowest fb, so the other figures of the run stand.
* over_trip_mv is the rise of fb above 1.2 V at the first moment tn is low
* on the 10 mV/us release.
let fb_tripped = v(fb) * (v(xo.tn) lt vmid) + 2 * (v(xo.tn) ge vmid)
meas tran fb_trip min fb_tripped from=52u to=58u
let over_trip_mv = (fb_trip - 1.2) * 1000
let fb_on = v(fb) * (iout gt 0.1u) + 2 * (iout le 0.1u)
meas tran over_on_v min fb_on from=52u to=58u
let fb_open = v(fb) * (v(xo.gn) lt vmid) + 2 * (v(xo.gn) ge vmid)
meas tran over_gate_v min fb_open from=85u to=136u

* current while active, and the quiet windows
* The on current is read while fb is held at 1.23 V, once the sinks have
* settled, because the turn-off edge couples a short spike into boost.
meas tran i_on avg iout from=55.5u to=58u
meas tran i_sum_on avg isum from=55.5u to=58u
meas tran i_steady max iout_abs from=1u to=10u
meas tran i_return max iout_abs from=20u to=40u
meas tran i_fall max iout_abs from=70u to=85u
let over_on_ua = i_on * 1e6
let over_sum_ua = i_sum_on * 1e6
let over_steady_ua = max(i_steady, i_return) * 1e6
let over_fall_ua = i_fall * 1e6

* supply current while quiet
meas tran i_supply avg i(vao) from=1u to=10u
let over_idd_ua = -i_supply * 1e6

print over_steady_ua over_on_ua over_sum_ua over_trip_mv over_on_v over_gate_v over_fall_ua over_idd_ua
.endc
.end
