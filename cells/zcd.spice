* Zero-current detector: zc high once the NMOS forward current has
* fallen below the trip, 1280 times the 13.5 uA injected into s1
.subckt zcd avin agnd pvin pgnd sw ib zc

* bias: ib ends in its own diode
xb1 ib ib avin avin sg13_hv_pmos w=8u l=4u ng=1
xb2 s1 ib avin avin sg13_hv_pmos w=10.8u l=4u ng=2
xb3 vgr ib avin avin sg13_hv_pmos w=4u l=4u ng=1
xb4 ta ib avin avin sg13_hv_pmos w=16u l=4u ng=2
xb5 tb ib avin avin sg13_hv_pmos w=16u l=4u ng=2

* replicas: single 5 um fingers of the power NMOS, gates at pvin like the
* power gate when on. xra carries the pair current plus the 13.5 uA from
* xb2, xrb the pair current alone, so the pair balances at
* sw = -13.5 uA x 1280 x Ron whatever the pair current is
xra s1 pvin sw pgnd sg13_hv_nmos w=5u l=0.45u ng=1
xrb s2 pvin pgnd pgnd sg13_hv_nmos w=5u l=0.45u ng=1

* gate bias of the input pair, about 0.75 V from a follower. When sw
* dips in the dead time xi1 pulls charge out of vg; the follower puts it
* back within a few ns, and what is left is common mode.
xi3 v1 v1 pgnd pgnd sg13_hv_nmos w=8u l=4u ng=1
xi4 vgr vgr v1 pgnd sg13_hv_nmos w=8u l=4u ng=1
xfv avin vgr vg pgnd sg13_hv_nmos w=8u l=4u ng=1
xsv vg v1 pgnd pgnd sg13_hv_nmos w=16u l=4u ng=2

* common-gate input pair, 160 um2 each, about 12 uA each; its sources
* sit a few mV above pgnd, so it stays saturated with sw near pgnd
xi1 p1 vg s1 pgnd sg13_hv_nmos w=40u l=4u ng=4
xi2 p2 vg s2 pgnd sg13_hv_nmos w=40u l=4u ng=4

* diode loads keep p1 and p2 low impedance, so they settle within a
* few ns after sw swings
xl1 p1 p1 avin avin sg13_hv_pmos w=8u l=4u ng=1
xl2 p2 p2 avin avin sg13_hv_pmos w=8u l=4u ng=1

* keepers: 5 uA in each load so that p1 stays near its working level
* while xi1 is cut off with sw at VIN; they cancel in i2 - i1
xk1 p1 v1 agnd agnd sg13_hv_nmos w=8u l=4u ng=1
xk2 p2 v1 agnd agnd sg13_hv_nmos w=8u l=4u ng=1

* difference current i2 - i1 into x
xl3 x p2 avin avin sg13_hv_pmos w=8u l=4u ng=1
xl4 n1 p1 avin avin sg13_hv_pmos w=8u l=4u ng=1
xn1 n1 n1 agnd agnd sg13_hv_nmos w=4u l=4u ng=1
xn2 x n1 agnd agnd sg13_hv_nmos w=4u l=4u ng=1

* transimpedance stage: current-starved inverter held at its threshold
* by rf, so that x never slews far
xa1 a1 x agnd agnd sg13_hv_nmos w=4u l=1u ng=1
xa2 a1 x ta avin sg13_hv_pmos w=4u l=1u ng=1
xrf a1 x agnd rppd w=0.5u l=192u b=0

* gain stage: a copy of that inverter, its input threshold equal to the
* level the first one is held at
xg1 a2 a1 agnd agnd sg13_hv_nmos w=4u l=1u ng=1
xg2 a2 a1 tb avin sg13_hv_pmos w=4u l=1u ng=1

* output inverters
xo1 a3 a2 agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xo2 a3 a2 avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xo3 zc a3 agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xo4 zc a3 avin avin sg13_hv_pmos w=4u l=0.4u ng=1

xcw1 s1 pgnd cparasitic c=10f
xcw2 s2 pgnd cparasitic c=10f
xcw3 vg pgnd cparasitic c=10f
xcw4 p1 agnd cparasitic c=5f
xcw5 p2 agnd cparasitic c=5f
xcw6 x agnd cparasitic c=5f
xcw7 a1 agnd cparasitic c=5f
xcw8 a2 agnd cparasitic c=5f
.ends zcd
