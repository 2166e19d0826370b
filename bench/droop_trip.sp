droop trip point, gate threshold, steady state and load release

* supplies and reference, droop on its own source so that its current can be read
va avin 0 {vdd}
vad avind 0 {vdd}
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
* Every window that must stay quiet sits at 1.188 V, the lowest steady
* Vout, or below the gate, where only the trip comparator holds droop off.
*   0 to 5 us      steady at 1.188 V
*   5 to 7.5 us    undershoot at 12 mV/us to 1.158 V, held to 25 us,
*                  with 4 mV of ripple at 4 MHz from 15 us
*   25 to 40 us    slow rise to 1.26 V, held for the copy to settle
*   55 to 59 us    release fall at 18 mV/us to 1.188 V, held to 75 us
*   75 to 111 us   sag at 0.5 mV/us to 1.170 V, which finds the gate
vfb fbs 0 pwl(0 1.188 5u 1.188 7.5u 1.158 25u 1.158 40u 1.26 55u 1.26 59u 1.188 75u 1.188 111u 1.170 112u 1.170)
vrip fbs fbr pulse(0 4m 15u 125n 125n 0 250n 40)
rfb fbr fb 0.5

* the integrator capacitor's plates held at their working levels; the droop current is i(vvc)
vvc vcs 0 0.9
rvc vc vcs 1k
vsm sums 0 {0.6 + 0}
rsm sum sums 1k

xd avind 0 fb vref vc sum ib avind droop

* In one mismatch sample at slow_hot the operating point settled with the
* sink filter node near 1e14 V, so the sink bias and select nodes are guided.
.nodeset v(xd.vn)=1.1 v(xd.seln)=0 v(xd.vgn)=0

.control
save v(fb) v(avin) i(vvc) i(vad) v(xd.tn) v(xd.gn)
tran 5n 112u 0 10n

meas tran vin find v(avin) at=1u
let vmid = 0.5 * vin
let idr = i(vvc)
let idr_abs = abs(idr)

* trip and gate points as the highest fb at which each output is low
* A comparator stuck in either state then still gives a figure, 0 or
* 1188 mV for the trip, so the other figures of the run stand.
let fb_tripped = v(fb) * (v(xd.tn) lt vmid)
meas tran fb_trip max fb_tripped from=5u to=8u
let trip_mv = (1.188 - fb_trip) * 1000
let fb_open = v(fb) * (v(xd.gn) lt vmid)
meas tran gate_v max fb_open from=55u to=112u

* tripped current, and the quiet windows
meas tran i_on max idr from=5u to=12u
meas tran i_steady max idr_abs from=1u to=5u
meas tran i_held max idr_abs from=20u to=25u
meas tran i_release max idr from=55u to=75u
let idroop_ua = i_on * 1e6
let steady_ua = max(i_steady, i_held) * 1e6
let release_trip_ua = i_release * 1e6

* supply current while quiet
meas tran i_supply avg i(vad) from=1u to=5u
let idd_ua = -i_supply * 1e6

print trip_mv gate_v idroop_ua steady_ua release_trip_ua idd_ua
.endc
.end
