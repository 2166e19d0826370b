droop trip point, tripped current, steady state and load release

* supplies and reference
va avin 0 {vdd}
vr vrs 0 {0.6 + 0}
rvr vrs vref 1k

* bias current, a bench source standing in for bias_beta
ii ib 0 10u

* fb from the output node
* settle at 1.2 V, undershoot at 12 mV/us to 18 mV below, back by 10 us,
* then a slow rise to 1.26 V held for the copy to settle, and a release
* fall at 18 mV/us ending at 1.2 V at 48.33 us
vfb fbs 0 pwl(0 1.2 5u 1.2 6.5u 1.182 8u 1.182 9.5u 1.2 15u 1.2 25u 1.26 45u 1.26 48.333u 1.2)
rfb fbs fb 0.5

* vc held near 0.9 V, the droop current is i(vvc)
vvc vcs 0 0.9
rvc vc vcs 1k

xd avin 0 fb vref vc ib droop

.control
save v(fb) i(vvc) v(xd.act) v(xd.copy)
tran 5n 60u 0 10n
let idr = i(vvc)
let idr_abs = abs(idr)
meas tran t_trip when idr=1u rise=1
meas tran fb_trip find v(fb) at=t_trip
meas tran t_act when v(xd.act)=1.5 rise=1
meas tran fb_act find v(fb) at=t_act
meas tran i_on max idr from=6.5u to=12u
meas tran i_steady max idr_abs from=1u to=5u
meas tran i_release max idr from=45u to=60u
let trip_mv = (1.2 - fb_trip)*1000
let trip_logic_mv = (1.2 - fb_act)*1000
let idroop_ua = i_on*1e6
let steady_ua = i_steady*1e6
let release_trip_ua = i_release*1e6
print trip_mv trip_logic_mv idroop_ua steady_ua release_trip_ua
.endc
.end
