* Zero-current detector: zc rises once the NMOS forward current falls below the trip
.subckt zcd avin agnd pvin pgnd sw ib zc

* reference current through two stacked diodes; pb is the PMOS mirror gate
* and ib sits two Vsg under avin, about 1 V at the slow corners
xb1 pb pb avin avin sg13_hv_pmos w=32u l=4u ng=4
xb2 ib ib pb pb sg13_hv_pmos w=32u l=4u ng=4

* Injected current, close to Vsg/R: the follower copies the stack's second Vsg
* onto xri. The reference itself moves from 6.8 to 11.1 uA over the corners,
* while Vsg/R moves by 7%, so the trip current 1600 x Iinj follows the
* latter. About 10.6 uA at tt.
xf s1 ib ri ri sg13_hv_pmos w=32u l=4u ng=4
xri avin ri agnd rppd w=1u l=325u b=0

* NMOS bias, 5 uA
xbp nb pb avin avin sg13_hv_pmos w=16u l=4u ng=2
xbn nb nb agnd agnd sg13_hv_nmos w=4u l=4u ng=1

* replicas: single 5 um fingers of the power NMOS with their gates at pvin,
* so that the pair balances at sw = -Iinj x Ron(replica)
xra s1 pvin sw pgnd sg13_hv_nmos w=5u l=0.6u ng=1
xrb s2 pvin pgnd pgnd sg13_hv_nmos w=5u l=0.6u ng=1

* pair gate bias: a quarter of a pair device at 5 uA under a diode and a
* follower of equal density, so each pair device runs near 20 uA at tt. The
* follower is wide because the dead-time undershoot of sw pulls about
* 0.5 pC out of vg through xi1, and vg must be back before the blank ends.
xvp vc pb avin avin sg13_hv_pmos w=16u l=4u ng=2
xv2 vc vc v1 pgnd sg13_hv_nmos w=16u l=2u ng=2
xv1 v1 v1 pgnd pgnd sg13_hv_nmos w=20u l=2u ng=2
xvf avin vc vg pgnd sg13_hv_nmos w=16u l=2u ng=2
xvs vg nb pgnd pgnd sg13_hv_nmos w=4u l=4u ng=1

* common-gate input pair, 160 um2 each; its sources sit within a few mV of
* pgnd. Small cascodes keep the pair's drain capacitance off p1 and p2.
xi1 c1 vg s1 pgnd sg13_hv_nmos w=80u l=2u ng=8
xi2 c2 vg s2 pgnd sg13_hv_nmos w=80u l=2u ng=8
xc1 p1 vc c1 pgnd sg13_hv_nmos w=2u l=0.5u ng=1
xc2 p2 vc c2 pgnd sg13_hv_nmos w=2u l=0.5u ng=1

* rppd loads, 41 kOhm for 0.8 V and a gain of about 13 at tt
xl1 avin p1 agnd rppd w=0.5u l=80u b=0
xl2 avin p2 agnd rppd w=0.5u l=80u b=0

* While sw is above a threshold (PMOS on, or DCM idle near Vout) xh1 pulls
* 30 uA out of p1, which holds the detector in its untripped state. It then
* has nothing to recover from when the NMOS turns on.
xh1 p1 sw h1 agnd sg13_hv_nmos w=4u l=0.5u ng=1
xh2 h1 nb agnd agnd sg13_hv_nmos w=24u l=4u ng=6

* second stage, 10 uA; 8 um2 devices keep its offset under the pair's
* once divided by the first gain, and the diode loads are 1 um long for
* matching
xm1 d1 p1 t agnd sg13_hv_nmos w=8u l=1u ng=1
xm2 d2 p2 t agnd sg13_hv_nmos w=8u l=1u ng=1
xt t nb agnd agnd sg13_hv_nmos w=8u l=4u ng=2
xd1 d1 d1 avin avin sg13_hv_pmos w=2u l=1u ng=1
xd2 d2 d2 avin avin sg13_hv_pmos w=2u l=1u ng=1

* difference current into x, the same 1 um length
xq1 x d1 avin avin sg13_hv_pmos w=2u l=1u ng=1
xq2 n1 d2 avin avin sg13_hv_pmos w=2u l=1u ng=1
xn1 n1 n1 agnd agnd sg13_hv_nmos w=1u l=1u ng=1
xn2 x n1 agnd agnd sg13_hv_nmos w=1u l=1u ng=1

* Transimpedance stage: an inverter starved at 12.5 uA and held at its own
* threshold by rf. 150 kOhm keeps y below avin for the full 10 uA out of
* the second stage, so that x does not slew before a trip.
xta ta pb avin avin sg13_hv_pmos w=40u l=4u ng=5
xa1 y x agnd agnd sg13_hv_nmos w=2u l=0.5u ng=1
xa2 y x ta avin sg13_hv_pmos w=4u l=0.5u ng=1
xrf y x agnd rppd w=0.5u l=288u b=0

* gain stage: a copy of that inverter, its threshold equal to the level
* that y is held at
xtb tb pb avin avin sg13_hv_pmos w=40u l=4u ng=5
xg1 z y agnd agnd sg13_hv_nmos w=2u l=0.5u ng=1
xg2 z y tb avin sg13_hv_pmos w=4u l=0.5u ng=1

* output; the first inverter's threshold is set low, near 1.1 V, so that z
* need not rise to mid supply
xo1 zb z agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xo2 zb z avin avin sg13_hv_pmos w=1u l=0.4u ng=1
xo3 zc zb agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xo4 zc zb avin avin sg13_hv_pmos w=4u l=0.4u ng=1

xcw1 s1 pgnd cparasitic c=10f
xcw2 s2 pgnd cparasitic c=10f
xcw3 vg pgnd cparasitic c=10f
xcw4 p1 agnd cparasitic c=5f
xcw5 p2 agnd cparasitic c=5f
xcw6 d1 agnd cparasitic c=5f
xcw7 d2 agnd cparasitic c=5f
xcw8 x agnd cparasitic c=5f
xcw9 y agnd cparasitic c=5f
xcw10 z agnd cparasitic c=5f
.ends zcd
