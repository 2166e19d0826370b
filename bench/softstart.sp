softstart ramp, hand-over to vref, vc hold, leakage and skip threshold

* supplies
* avin dips 0.2 V from 20 to 30 us, in the middle of the ramp
va avin 0 pwl(0 {vdd} 20u {vdd} 20.1u {vdd - 0.2} 30u {vdd - 0.2} 30.1u {vdd})
vr vsrc 0 0.6
rsrc vsrc vref 1k
vhalf half 0 {vdd/2}

* reference, droop's diode on ib_droop and diode loads on the rest
xbias avin 0 ib ib_pwm ib_zcd ib_droop ib_saw bias_ok bias_beta
xdpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=16u l=2u ng=4
xdzcd ib_zcd ib_zcd avin avin sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avin avin sg13_hv_pmos w=4u l=2u ng=1
xdsaw ib_saw ib_saw avin avin sg13_hv_pmos w=16u l=2u ng=4
cok bias_ok 0 10f
.nodeset v(xbias.vp)={vdd - 1.15} v(xbias.vn)=0.91 v(xbias.st)=0

* ramp copy: released at 5 us, reset at 85 us
vpa pora 0 pwl(0 0 5u 0 5.01u {vdd} 85u {vdd} 85.01u 0)
vma avin avina 0
xa avina 0 vref ib_droop pora vca ssa skipa softstart
rvca vca vcs 10meg
vcs vcs 0 0.7
cvca vca 0 1p

* follower on the lower of ss and vref, with the compensator's load
xf avin 0 vref ssa out out ib ota_fc
r2 out n2 230k
c1 n2 0 13.8p
c2 out 0 0.18p
cpwm out 0 0.1p

* vc hold with 40 uA into vc and 40 uA out of it, por_n low
* Each vc carries the compensator's network to ground.
xhp avin 0 vref ib_droop 0 vcp ssp skipp softstart
ihp 0 vcp 40u
rhp vcp nhp 546k
chp nhp 0 5.2p
cvp vcp 0 0.25p
xhm avin 0 vref ib_droop 0 vcm ssm skipm softstart
ihm vcm 0 40u
rhm vcm nhm 546k
chm nhm 0 5.2p
cvm vcm 0 0.25p

* leakage into vc at 0.7 and 1.5 V, por_n high
xl1 avin 0 vref ib_droop avin vcl1 ssl1 skipl1 softstart
vl1 vcl1 0 0.7
xl2 avin 0 vref ib_droop avin vcl2 ssl2 skipl2 softstart
vl2 vcl2 0 1.5

* skip against vc at 0.62 V with a 10 ns dip to 0.60 V every 250 ns
xd avin 0 vref ib_droop avin vcd ssd skipd softstart
vd vcd 0 pulse(0.62 0.60 2u 1n 1n 8n 250n 64)

* skip threshold: vc down to 0.5 V and back at 6 mV/us, then two fast steps
xt avin 0 vref ib_droop avin vct sst skipt softstart
vt vct 0 pwl(0 0.62 35u 0.62 55u 0.50 75u 0.62 78u 0.62 78.001u 0.50 81u 0.50 81.001u 0.62)

.control
save all
tran 10n 90u

* ramp and its start
meas tran trel when v(pora)=v(half) rise=1
meas tran tvref when v(ssa)=0.6 rise=1
meas tran t20 when v(ssa)=0.12 rise=1
meas tran t80 when v(ssa)=0.48 rise=1
meas tran tleave when v(ssa)=0.005 rise=1
let ss_ramp_us = (tvref - trel)*1e6
let ss_slope_mv_us = 360/((t80 - t20)*1e6)
let ss_start_us = (tleave - trel)*1e6
print ss_ramp_us ss_slope_mv_us ss_start_us

* ss across the supply steps, against the straight ramp before each
meas tran sa find v(ssa) at=15u
meas tran sb find v(ssa) at=19.9u
meas tran sc find v(ssa) at=20.6u
meas tran sd find v(ssa) at=25u
meas tran se find v(ssa) at=29.9u
meas tran sf find v(ssa) at=30.6u
let down_mv = (sc - sb - (sb - sa)*0.7/4.9)*1000
let up_mv = (sf - se - (se - sd)*0.7/4.9)*1000
let ss_line_mv = down_mv
if abs(up_mv) > abs(down_mv)
  let ss_line_mv = up_mv
end
print ss_line_mv

* hand-over from ss to vref
meas tran outpeak max v(out) from=45u to=84.9u
meas tran outend avg v(out) from=84.4u to=84.9u
let handover_overshoot_mv = (outpeak - outend)*1000
let handover_error_mv = (outend - 0.6)*1000
print handover_overshoot_mv handover_error_mv

* ss emptied after por_n falls
meas tran tpor when v(pora)=v(half) fall=1
meas tran tempty when v(ssa)=0.02 fall=1 from=85u
let ss_empty_us = (tempty - tpor)*1e6
print ss_empty_us

* supply current, released and held
meas tran irun avg i(vma) from=50u to=80u
meas tran ihold avg i(vma) from=1u to=4.5u
let ss_idd_ua = irun*1e6
let ss_idd_hold_ua = ihold*1e6
print ss_idd_ua ss_idd_hold_ua

* vc hold and leakage
meas tran vplus avg v(vcp) from=10u to=18u
meas tran vminus avg v(vcm) from=10u to=18u
let hold_plus_v = vplus
let hold_minus_v = vminus
meas tran leak1 avg i(vl1) from=10u to=18u
meas tran leak2 avg i(vl2) from=10u to=18u
let vc_leak_na = abs(leak1)*1e9
if abs(leak2) > abs(leak1)
  let vc_leak_na = abs(leak2)*1e9
end
print hold_plus_v hold_minus_v vc_leak_na

* skip through the dips, time spent high
let dipped = v(skipd) gt v(half)
meas tran dipshare avg dipped from=3u to=18u
let skip_dip_ns = dipshare*15000
print skip_dip_ns

* skip threshold, both directions, and its delays
meas tran tfall when v(skipt)=v(half) rise=1 from=35u
meas tran trise when v(skipt)=v(half) fall=1 from=55u
meas tran skip_fall_v find v(vct) at=tfall
meas tran skip_rise_v find v(vct) at=trise
let skip_hyst_mv = (skip_rise_v - skip_fall_v)*1000
meas tran tassert when v(skipt)=v(half) rise=1 from=78u
meas tran trelease when v(skipt)=v(half) fall=1 from=81u
let skip_assert_ns = (tassert - 78u)*1e9
let skip_release_ns = (trelease - 81u)*1e9
print skip_fall_v skip_rise_v skip_hyst_mv skip_assert_ns skip_release_ns
.endc
.end
