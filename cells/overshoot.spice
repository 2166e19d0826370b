* Overshoot detector, discharges the loop's integrator on a fast rise of fb
.subckt overshoot avin agnd fb vref boost sum ib

* No bias diode here. Every PMOS below mirrors droop's 4u/2u diode on ib,
* which carries 10 uA.

* fb divider
* y sits 0.38% (4.5 mV) below fb and sets the trip step. g reaches vref at
* fb = 1.212 V, above the highest steady Vout (1.2035 V) with room for the
* 4 mV ripple, and low enough to clip the 125 to 40 mA release peak.
xra fb y agnd rppd w=1u l=2.7u b=0
xrm y g agnd rppd w=1u l=390.12u b=0
xrl g agnd agnd rppd w=1u l=385.04u b=0

* slow copy of fb, 3 us
xrc fb copy agnd rppd w=1u l=2919u b=0
xcc copy agnd cap_cmim w=51.5u l=51.5u

* trip comparator, trip high while y is above the copy
* The tail is half of droop's, 10 uA, because the trip fires well before
* the gate opens and its speed matters little. The pair's offset is set by
* its area, so the trip point still spreads by well under 1 mV sigma.
xmtt ttail ib avin avin sg13_hv_pmos w=4u l=2u ng=1
xmt1 td y ttail ttail sg13_hv_pmos w=80u l=4u ng=8
xmt2 trip copy ttail ttail sg13_hv_pmos w=80u l=4u ng=8
xmt3 td td agnd agnd sg13_hv_nmos w=8u l=16u ng=2
xmt4 trip td agnd agnd sg13_hv_nmos w=8u l=16u ng=2

* trip gain stage, tn low when tripped
* Half of the load's current density, so it switches a little below td
xmtl tn ib avin avin sg13_hv_pmos w=1u l=8u ng=1
xmtn tn trip agnd agnd sg13_hv_nmos w=1u l=8u ng=1

* gate comparator, og high while g is above vref
* The tail stays at 10 uA as in droop, so the gate opens within about
* 100 ns (1 mV of fb at 10 mV/us).
xmgt gtail ib avin avin sg13_hv_pmos w=4u l=2u ng=1
xmg1 gd g gtail gtail sg13_hv_pmos w=80u l=2u ng=8
xmg2 og vref gtail gtail sg13_hv_pmos w=80u l=2u ng=8
xmg3 gd gd agnd agnd sg13_hv_nmos w=10u l=10u ng=2
xmg4 og gd agnd agnd sg13_hv_nmos w=10u l=10u ng=2

* gate gain stage, gn low while the gate is open
* About 1/50 of the load's current density, so it switches near 0.65 V,
* where the load is still saturated but og has only risen 0.45 V from its
* resting level. This saves about 2 mV of fb at 10 mV/us.
xmgl gn ib avin avin sg13_hv_pmos w=1u l=8u ng=1
xmgn gn og agnd agnd sg13_hv_nmos w=6u l=1u ng=1

* act = tripped and gate open, at the rated lengths
xman1 an tn avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xman2 act gn an avin sg13_hv_pmos w=1u l=0.5u ng=1
xman3 act tn agnd agnd sg13_hv_nmos w=0.5u l=0.6u ng=1
xman4 act gn agnd agnd sg13_hv_nmos w=0.5u l=0.6u ng=1
xmai1 actn act avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmai2 actn act agnd agnd sg13_hv_nmos w=0.5u l=0.6u ng=1

* sink bias, 2.5 uA
* The diode has the sinks' length, so the 4.5:1 ratio holds over the corners.
xmvp vn ib avin avin sg13_hv_pmos w=1u l=2u ng=1
xmvn vn vn agnd agnd sg13_hv_nmos w=4.5u l=16u ng=1

* sink gate select, vn when active, agnd otherwise
xmsa seln act vn agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmsb seln actn agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1

* sink gate filter, 50 ns, softens the current edges
xrg seln vgn agnd rppd w=1u l=778u b=0
xcg vgn agnd cap_cmim w=12.9u l=12.9u

* switched sinks and output mirror, 0.52 uA through the integrator capacitor
* The current leaves the top plate (boost) and enters the bottom plate (sum)
* in equal parts, so it discharges the capacitor without passing the zero
* resistor. The two sinks are equal, so the currents match to a few percent.
* 0.52 uA keeps the four corners in the 0.3 to 0.7 uA band, as ib falls by
* about 30% at slow_cold and rises by 10% at slow_hot. 0.83 uA lowered the
* peak after a 125 to 40 mA release by only 0.4 and 0.9 mV (tt, slow_hot)
* and took the dip that follows 7 and 10 mV deeper, to 1.1655 V at slow_hot
* (release runs, design notes, the release and overshoot).
xmsk vpo vgn agnd agnd sg13_hv_nmos w=1u l=16u ng=1
xmsk2 boost vgn agnd agnd sg13_hv_nmos w=1u l=16u ng=1
xmpd vpo vpo avin avin sg13_hv_pmos w=2u l=2u ng=1
xmo sum vpo avin avin sg13_hv_pmos w=2u l=2u ng=1

* wiring
xcw1 copy agnd cparasitic c=5f
xcw2 g agnd cparasitic c=5f
xcw3 tn agnd cparasitic c=5f
xcw4 gn agnd cparasitic c=5f
xcw5 boost agnd cparasitic c=10f
xcw6 trip agnd cparasitic c=5f
xcw7 sum agnd cparasitic c=10f
.ends overshoot
