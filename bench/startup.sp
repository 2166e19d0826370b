Reference start-up and power-on reset after a fast and a slow VIN ramp, with a VIN dip after the slow one
.param tramp=1u tdip=50u

* The dip takes VIN down to 2.4 V in 20 us, holds it for 2 us and brings it back in 20 us.
va avin 0 pwl 0 0 {tramp} {vdd} {tdip} {vdd} {tdip + 20u} 2.4 {tdip + 22u} 2.4 {tdip + 42u} {vdd}
vpor apor 0 pwl 0 0 {tramp} {vdd} {tdip} {vdd} {tdip + 20u} 2.4 {tdip + 22u} 2.4 {tdip + 42u} {vdd}
vref vref 0 {0.6 + 0}
xcore avin 0 vref 0 0 avin ramp clk ib_fc ib_pwm ib_zcd ib_droop bias_ok core

* por has its own source of the same VIN, so that its current can be read
xpor apor 0 vref ib_droop bias_ok clk por_n por

* consumers' bias diodes, droop's own on ib_droop, which por mirrors
vfc ib_fc dfc 0
xdfc dfc dfc avin avin sg13_hv_pmos w=16u l=2u ng=4
xdpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=16u l=2u ng=4
xdzcd ib_zcd ib_zcd avin avin sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avin avin sg13_hv_pmos w=4u l=2u ng=1

* next stages: pwm_comp on ramp, pwm_latch and por on clk
cramp ramp 0 30f
cclk clk 0 20f
cpor por_n 0 20f

.save v(avin) v(bias_ok) v(por_n) v(clk) i(vfc) i(vpor) @n.xcore.xbias.xmu4.nsg13_hv_pmos[ids] @n.xcore.xbias.xmi.nsg13_hv_nmos[ids]

.control

* The step limits only act before the clock starts. Once the sawtooth runs, its edges set
* the step.

* fast ramp, 1 us
alterparam tramp=1u
reset
tran 2n 8u 0 10n
let half = v(avin)/2
let tpor = -1
meas tran ifc find i(vfc) at=7.9u
meas tran tvin when v(avin)=3.0 rise=1
meas tran tpor when v(por_n)=half rise=1
meas tran vok find v(bias_ok) at=7.9u
let iref_fast_ua = abs(ifc)*1e6
print iref_fast_ua
set iref_fast = "$&iref_fast_ua"
set ok_fast = "$&vok"
set fast_released = 0
if tpor > 0
  let por_release_fast_us = (tpor - tvin)*1e6
  print por_release_fast_us
  set release_fast = "$&por_release_fast_us"
  set fast_released = 1
end

* Device currents by schematic name. Once the cell is extracted these measures fail
* and istartup_ua is left out.
let ipull = -1
let iinj = -1
meas tran ipull find @n.xcore.xbias.xmu4.nsg13_hv_pmos[ids] at=7.9u
meas tran iinj find @n.xcore.xbias.xmi.nsg13_hv_nmos[ids] at=7.9u
let istart = ipull + iinj
set start_fast = "$&istart"

* slow ramp, 100 us, and the dip from 106 us
alterparam tramp=100u
alterparam tdip=106u
reset

* The run ends once por_n is back up after the dip, a few ns after the last crossing that is
* measured. Where por_n never rises again, it runs to 152 us.
stop when time > 135u when v(por_n) > 2.5
tran 5n 152u 0 25n
let half = v(avin)/2
let tpor = -1
let vrel = -1
let vfall = -1
let vback = -1
meas tran ifc find i(vfc) at=105.9u
meas tran tvin when v(avin)=3.0 rise=1
meas tran tpor when v(por_n)=half rise=1
meas tran vrel find v(avin) when v(por_n)=half rise=1
meas tran vfall find v(avin) when v(por_n)=half fall=1 td=106u
meas tran vback find v(avin) when v(por_n)=half rise=1 td=128u
meas tran vok find v(bias_ok) at=105.9u
let iref_slow_ua = abs(ifc)*1e6
print iref_slow_ua
meas tran ipor avg i(vpor) from=100u to=105.9u
let ipor_ua = -ipor*1e6
print ipor_ua
let ipull = -1
let iinj = -1
meas tran ipull find @n.xcore.xbias.xmu4.nsg13_hv_pmos[ids] at=105.9u
meas tran iinj find @n.xcore.xbias.xmi.nsg13_hv_nmos[ids] at=105.9u

* the lesser reference current
let iref_ua = iref_slow_ua
if $iref_fast < iref_slow_ua
  let iref_ua = $iref_fast
end
print iref_ua

* bias_ok at the end, the lower of the two
let bias_ok_v = vok
if $ok_fast < vok
  let bias_ok_v = $ok_fast
end
print bias_ok_v

* VIN at release on the slow ramp, and where the dip takes por_n down and back up
if vrel > 0
  let por_release_v = vrel
  print por_release_v
end
if vfall > 0
  let por_dip_fall_v = vfall
  print por_dip_fall_v
end
if vback > 0
  let por_dip_release_v = vback
  print por_dip_release_v
end

* lockout hysteresis, the dip's return against its fall
if vback > 0 and vfall > 0
  let por_hysteresis_v = vback - vfall
  print por_hysteresis_v
end

* the later release after VIN crosses 3.0 V, printed only if both ramps released
if tpor > 0
  let por_release_slow_us = (tpor - tvin)*1e6
  print por_release_slow_us
  if $fast_released > 0
    let por_release_us = por_release_slow_us
    if $release_fast > por_release_slow_us
      let por_release_us = $release_fast
    end
    print por_release_us
  end
end

* start-up branch current once started, the larger of the two
if ipull >= 0 and iinj >= 0 and $start_fast >= 0
  let istartup_ua = ipull + iinj
  if $start_fast > istartup_ua
    let istartup_ua = $start_fast
  end
  let istartup_ua = istartup_ua*1e6
  print istartup_ua
end
.endc
.end
