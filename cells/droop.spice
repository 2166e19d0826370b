* Droop detector, charges the loop's integrator on a fast undershoot of fb
.subckt droop avin agnd fb vref boost sum ib en

* bias diode, ib sinks 10 uA here
xmb ib ib avin avin sg13_hv_pmos w=4u l=2u ng=1

* fb divider
* x sits 0.38% (4.5 mV) below fb and sets the trip step. g is the gate
* input, which reaches vref at fb = 1.182 V, halfway between the lowest
* steady Vout (1.188 V) and the foot of the regulation band (1.176 V).
* The chain is 200k, so g follows a load step with little lag.
xra fb x agnd rppd w=1u l=2.7u b=0
xrm x g agnd rppd w=1u l=380.36u b=0
xrl g agnd agnd rppd w=1u l=394.8u b=0

* slow copy of x, 3 us
xrc x copy agnd rppd w=1u l=2919u b=0
xcc copy agnd cap_cmim w=51.5u l=51.5u

* trip comparator, out high while fb is below the copy
* The trip point spreads by about 0.7 mV sigma, where the shared ota_dp
* would give about 3 mV.
* The wide pair runs at a gm/Id of about 9 /V and the long load at about
* 3 /V, so the load's mismatch adds little at the input.
xmtt ttail ib avin avin sg13_hv_pmos w=8u l=2u ng=2
xmt1 td copy ttail ttail sg13_hv_pmos w=80u l=4u ng=8
xmt2 trip fb ttail ttail sg13_hv_pmos w=80u l=4u ng=8
xmt3 td td agnd agnd sg13_hv_nmos w=8u l=16u ng=2
xmt4 trip td agnd agnd sg13_hv_nmos w=8u l=16u ng=2

* trip gain stage, tn low when tripped
* A quarter of the load's current density, so it switches about 80 mV
* below td, where the load is still saturated. The shorter swing from the
* resting level (0.3 to 0.55 V) saves about 1 mV of trip at 12 mV/us.
xmtl tn ib avin avin sg13_hv_pmos w=1u l=8u ng=1
xmtn tn trip agnd agnd sg13_hv_nmos w=1u l=8u ng=1

* gate comparator, og high while g is below vref
* The threshold spreads by about 1.2 mV sigma at fb, divider included.
* The tail stays at 10 uA, because the gate must open within a few hundred
* ns of a load step (270 ns at 39 mV/us).
xmgt gtail ib avin avin sg13_hv_pmos w=4u l=2u ng=1
xmg1 gd vref gtail gtail sg13_hv_pmos w=80u l=2u ng=8
xmg2 og g gtail gtail sg13_hv_pmos w=80u l=2u ng=8
xmg3 gd gd agnd agnd sg13_hv_nmos w=10u l=10u ng=2
xmg4 og gd agnd agnd sg13_hv_nmos w=10u l=10u ng=2

* gate gain stage, gn low while the gate is open
* Same current density as the load, so it switches at balance
xmgl gn ib avin avin sg13_hv_pmos w=1u l=2u ng=1
xmgn gn og agnd agnd sg13_hv_nmos w=1u l=2u ng=1

* act = tripped and gate open and enabled
* The top cell enables droop with pgood. Below about 0.5 V of fb the trip pair leaves its input range
* and reads tripped, so in the soft start droop pumped vc up by 0.3 V while Vout ran ahead of the ramp.
xmen enb en avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmenn enb en agnd agnd sg13_hv_nmos w=0.5u l=0.6u ng=1
xman1 an tn avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xman2 ae gn an avin sg13_hv_pmos w=1u l=0.5u ng=1
xman5 act enb ae avin sg13_hv_pmos w=1u l=0.5u ng=1
xman3 act tn agnd agnd sg13_hv_nmos w=0.5u l=0.5u ng=1
xman4 act gn agnd agnd sg13_hv_nmos w=0.5u l=0.5u ng=1
xman6 act enb agnd agnd sg13_hv_nmos w=0.5u l=0.6u ng=1
xmai1 actn act avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmai2 actn act agnd agnd sg13_hv_nmos w=0.5u l=0.5u ng=1

* sink bias, 2.5 uA
* A bias of its own, so the select switches never disturb ib, which also
* biases both comparators.
xmvp vn ib avin avin sg13_hv_pmos w=1u l=2u ng=1
xmvn vn vn agnd agnd sg13_hv_nmos w=1u l=4u ng=1

* sink gate select, vn when active, agnd otherwise
xmsa seln act vn agnd sg13_hv_nmos w=1u l=0.5u ng=1
xmsb seln actn agnd agnd sg13_hv_nmos w=1u l=0.5u ng=1

* sink gate filter, 50 ns, softens the current edges
xrg seln vgn agnd rppd w=1u l=778u b=0
xcg vgn agnd cap_cmim w=12.9u l=12.9u

* switched sinks and output mirror, 0.31 uA through the integrator capacitor
* The current enters its top plate (boost) and leaves its bottom plate (sum) in equal parts, so it
* charges the capacitor at 0.08 V/us without passing the zero resistor, which would kick vc by
* 0.35 V per uA. The two sinks are long and equal, so their mismatch stays a few percent. The current
* trades the slow tail after a 40 to 125 mA step against the overshoot: 0.15 uA left Vout rising
* 8.7 mV in the 2 us up to 6 us after the step at tt, 0.31 uA 3.2 mV and 0.63 uA fell 27 mV after a
* 19 mV overshoot (load_step at tt, design notes, settling after a load step).
xmsk vpo vgn agnd agnd sg13_hv_nmos w=1u l=32u ng=1
xmsk2 sum vgn agnd agnd sg13_hv_nmos w=1u l=32u ng=1
xmpd vpo vpo avin avin sg13_hv_pmos w=2u l=2u ng=1
xmo boost vpo avin avin sg13_hv_pmos w=2u l=2u ng=1

* wiring
xcw1 copy agnd cparasitic c=5f
xcw2 g agnd cparasitic c=5f
xcw3 tn agnd cparasitic c=5f
xcw4 gn agnd cparasitic c=5f
xcw5 boost agnd cparasitic c=10f
xcw6 trip agnd cparasitic c=5f
.ends droop
