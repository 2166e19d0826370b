* Droop detector, sources current into vc on a fast undershoot of fb
.subckt droop avin agnd fb vref vc ib

* fb divider
* x sits 0.583% (7 mV) below fb and sets the trip step, g is the gate
* input, which reaches vref at fb = 1.194 V.
* The chain is 200k, so g follows a load step with little lag.
xra fb x agnd rppd w=1u l=4.26u b=0
xrm x g agnd rppd w=1u l=382.6u b=0
xrl g agnd agnd rppd w=1u l=391.0u b=0

* slow copy of x, 3 us
xrc x copy agnd rppd w=1u l=2919u b=0
xcc copy agnd cap_cmim w=51.5u l=51.5u

* trip comparator, out high while fb is below the copy
xtrip avin agnd copy fb trip ib ota_dp

* trip gain stage, tn low when tripped
* Half the size of the ota_dp load at half its current, so the stage
* switches where the pair balances.
xmtl tn ib avin avin sg13_hv_pmos w=2u l=2u ng=1
xmtn tn trip agnd agnd sg13_hv_nmos w=2u l=2u ng=1

* gate comparator, og high while g is below vref
* About 1 mV of offset sigma at g. The pair is kept small and its tail at
* 10 uA, because it decides with about 1 mV of overdrive and must follow
* a load step within a few hundred ns.
xmgt gtail ib avin avin sg13_hv_pmos w=4u l=2u ng=1
xmg1 gd vref gtail gtail sg13_hv_pmos w=40u l=2u ng=4
xmg2 og g gtail gtail sg13_hv_pmos w=40u l=2u ng=4
xmg3 gd gd agnd agnd sg13_hv_nmos w=5u l=10u ng=1
xmg4 og gd agnd agnd sg13_hv_nmos w=5u l=10u ng=1

* gate gain stage, gn low while the gate is open
* Same W/L and current density as the load, so it switches at balance
xmgl gn ib avin avin sg13_hv_pmos w=2u l=2u ng=1
xmgn gn og agnd agnd sg13_hv_nmos w=1u l=2u ng=1

* act = tripped and gate open
xman1 an tn avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xman2 act gn an avin sg13_hv_pmos w=1u l=0.5u ng=1
xman3 act tn agnd agnd sg13_hv_nmos w=0.5u l=0.5u ng=1
xman4 act gn agnd agnd sg13_hv_nmos w=0.5u l=0.5u ng=1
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

* sink gate filter, 50 ns
* Softens the current edges. Note that vc still jumps by about 0.5 V for
* the first 100 ns of a trip, through the compensator's high-frequency gain.
xrg seln vgn agnd rppd w=1u l=778u b=0
xcg vgn agnd cap_cmim w=12.9u l=12.9u

* switched sink and output mirror, about 11 uA into vc
xmsk vpo vgn agnd agnd sg13_hv_nmos w=4u l=4u ng=1
xmpd vpo vpo avin avin sg13_hv_pmos w=4u l=2u ng=1
xmo vc vpo avin avin sg13_hv_pmos w=4u l=2u ng=1

* wiring
xcw1 copy agnd cparasitic c=5f
xcw2 g agnd cparasitic c=5f
xcw3 tn agnd cparasitic c=5f
xcw4 gn agnd cparasitic c=5f
xcw5 vc agnd cparasitic c=10f
.ends droop
