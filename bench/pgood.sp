pgood thresholds, filter delays, soft-start gating, lockout and pin levels

* supplies and reference, pgood on its own source so that its current can be read
va avin 0 {vdd}
vap avinp 0 {vdd}
vr vrs 0 {0.6 + 0}
rvr vrs vref 1k

* 2 pF on vref for the gates of the other blocks on it. Without it the
* time step collapsed on vref at the Schmitt trigger's edge at some corners.
cvr vref 0 2p

* reference, droop's bias diode on ib_droop and the other outputs in diode loads
xbias avin 0 ib_fc ib_pwm ib_zcd ib_droop ib_saw bias_ok bias_beta
xdfc ib_fc ib_fc avin avin sg13_hv_pmos w=16u l=2u ng=4
xdpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=16u l=2u ng=4
xdzcd ib_zcd ib_zcd avin avin sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avin avin sg13_hv_pmos w=4u l=2u ng=1
xdsaw ib_saw ib_saw avin avin sg13_hv_pmos w=16u l=2u ng=4
cok bias_ok 0 10f
.nodeset v(xbias.vp)={vdd - 1.15} v(xbias.vn)=0.91 v(xbias.st)=0

* por_n released at 5 us, dropped at 320 us
vpor por_n 0 pwl(0 0 5u 0 5.01u {vdd} 320u {vdd} 320.01u 0)

* ss from 0 V at release, past vref at 45 us, then on up to 2 V
vss ss 0 pwl(0 0 5u 0 45u 0.6 98.3u 2.0)

* fb, with the ripple taken off the PWL
* The thresholds are crossed at 0.5 mV/us, slowly enough for the comparator
* to read within about 1 mV of its static thresholds.
*   0 to 60 us      held at 1.2 V through the soft start
*   60 to 70 us     5 mV of ripple at 4 MHz
*   75 to 86 us     45 mV dip held for 10 us
*   95 to 170 us    fall through 1.08 V at 0.5 mV/us to 1.065 V
*   170 to 241 us   rise through 1.14 V at 0.5 mV/us to 1.2 V
*   255 to 300 us   fall to 1.06 V and back at 10 mV/us, with the ripple
vfb fbs 0 pwl(0 1.2 75u 1.2 75.5u 1.155 85.5u 1.155 86u 1.2 95u 1.2 105.5u 1.095 165.5u 1.065
+ 170u 1.065 176u 1.125 236u 1.155 240.5u 1.2 255u 1.2 269u 1.06 283u 1.06 297u 1.2 400u 1.2)
vrip fbs fbr pulse(0 5m 60u 125n 125n 0 250n 40)
vrip2 fbr fbq pulse(0 5m 255u 125n 125n 0 250n 180)
vfbm fbq fb 0

xpg avinp 0 fb vref ss ib_droop por_n pgood pgood
cpin pgood 0 5p

* The window and the Schmitt trigger hold their states, and at ff_wcs_cold
* the first operating point failed until they were guided.
.nodeset v(xpg.fbok)={vdd} v(xpg.fbokn)=0 v(xpg.g)=0.666 v(xpg.condn)={vdd} v(xpg.porb)={vdd}
.nodeset v(xpg.ssok)=0 v(xpg.ssokn)={vdd} v(xpg.dly)=0 v(xpg.filtn)={vdd} v(xpg.filt)=0 v(xpg.pgn)={vdd}

.control
save v(fb) v(fbs) v(ss) v(por_n) v(pgood) v(avin) i(vap) i(vfbm) v(xpg.fbok)
tran 5n 325u 0 10n

meas tran vin find v(avin) at=1u
let vmid = 0.5 * vin
let high = v(pgood) gt vmid
let low = v(pgood) lt vmid
let inwin = v(xpg.fbok) gt vmid

* thresholds as the highest fb at which the window reads out
* A comparator stuck in either state still gives a figure, 0 or 1.2 V.
let fb_out = v(fb) * (1 - inwin)
meas tran fb_fall_v max fb_out from=95u to=170u
meas tran fb_rise_v max fb_out from=170u to=241u

* first time each signal switches in a window, 1 s if it never does
let t_high = time + low
let t_low = time + high
let t_in = time + (1 - inwin)
let t_out = time + inwin
meas tran t_pg_on min t_high from=5u to=75u
meas tran t_pg_off min t_low from=95u to=170u
meas tran t_pg_back min t_high from=170u to=255u
meas tran t_out_fall min t_out from=95u to=170u
meas tran t_in_rise min t_in from=170u to=255u
meas tran t_ss when v(ss)=0.6
let delay_ss_us = (t_pg_on - t_ss) * 1e6
let delay_fall_us = (t_pg_off - t_out_fall) * 1e6
let delay_rise_us = (t_pg_back - t_in_rise) * 1e6

* lockout, from por_n through mid supply to pgood low
meas tran t_por when v(por_n)=vmid fall=1
meas tran t_pg_por min t_low from=319u to=325u
let por_fall_ns = (t_pg_por - t_por) * 1e9

* pgood held low through the soft start, high through the ripple and the dip
meas tran ss_wait_v max v(pgood) from=5.1u to=45u
meas tran ripple_min_v min v(pgood) from=60u to=72u
meas tran dip_min_v min v(pgood) from=74u to=95u
let ss_wait_mv = ss_wait_v * 1000
let ripple_drop_mv = (vin - ripple_min_v) * 1000
let dip_drop_mv = (vin - dip_min_v) * 1000

* one edge each way on the slow ramps and on the rippled ramp
meas tran t_rip_off min t_low from=255u to=319u
let t5 = t_rip_off + 50n
meas tran t_rip_on min t_high from=$&t5 to=319u
let t1 = t_pg_off + 50n
let t2 = t_pg_back - 50n
let t3 = t_pg_back + 50n
let t4 = t_rip_off - 50n
let t6 = t_rip_on - 50n
let t7 = t_rip_on + 50n
meas tran slow_low_max max v(pgood) from=$&t1 to=$&t2
meas tran slow_high_min min v(pgood) from=$&t3 to=$&t4
meas tran rip_low_max max v(pgood) from=$&t5 to=$&t6
meas tran rip_high_min min v(pgood) from=$&t7 to=319u
let low_max = slow_low_max * (slow_low_max ge rip_low_max) + rip_low_max * (slow_low_max lt rip_low_max)
let high_min = slow_high_min * (slow_high_min le rip_high_min) + rip_high_min * (slow_high_min gt rip_high_min)
let chatter_low_mv = low_max * 1000
let chatter_high_mv = (vin - high_min) * 1000

* pin levels at 5 pF
meas tran v_high avg v(pgood) from=242u to=255u
meas tran v_low avg v(pgood) from=150u to=165u
let high_drop_mv = (vin - v_high) * 1000
let low_mv = v_low * 1000

* supply current with every condition met and held still, fb loading
meas tran i_supply avg i(vap) from=245u to=255u
let idd_ua = -i_supply * 1e6
meas tran i_fb avg i(vfbm) from=245u to=255u
meas tran v_fb avg v(fb) from=245u to=255u
let fb_load_mohm = v_fb / i_fb * 1e-6

print fb_rise_v fb_fall_v delay_ss_us delay_fall_us delay_rise_us por_fall_ns
print ss_wait_mv ripple_drop_mv dip_drop_mv chatter_low_mv chatter_high_mv high_drop_mv low_mv idd_ua fb_load_mohm
.endc
.end
