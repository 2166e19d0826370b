* Folded-cascode error amplifier, PMOS input pair
.subckt ota_fc avin agnd inp ss inn out ib

* bias from the 10 uA sink on ib
xmb ib ib avin avin sg13_hv_pmos w=10u l=2u ng=2
xmbn vbn ib avin avin sg13_hv_pmos w=10u l=2u ng=2
xmbc vbnc ib avin avin sg13_hv_pmos w=5u l=2u ng=1
xmn0 vbn vbn agnd agnd sg13_hv_nmos w=54u l=4u ng=6
xmpc vbpc vbn agnd agnd sg13_hv_nmos w=13.5u l=4u ng=2

* cascode gates
* Narrow diodes set the folding nodes near 0.2 V, about 35 mV above the sinks'
* saturation voltage at every corner, and the mirror drains near avin - 0.4 V,
* so the output keeps 60 dB from 0.4 V to avin - 0.5 V.
xmnc vbnc vbnc agnd agnd sg13_hv_nmos w=5.5u l=4u ng=1
xmpd vbpc vbpc avin avin sg13_hv_pmos w=1.5u l=4u ng=1

* tail, 60 uA
xmt tail ib avin avin sg13_hv_pmos w=60u l=2u ng=12

* input pair
* Large and in weak inversion for Gm near 0.42 mS and 0.3 mV of Vt
* mismatch a device. The wells sit on the tail to keep Vsg low.
* xm1s takes the tail from xm1 while ss lies below inp, so the lower of the
* two sets the target. It matches xm1, so Gm holds through the soft start.
xm1 f1 inp tail tail sg13_hv_pmos w=200u l=1u ng=20
xm1s f1 ss tail tail sg13_hv_pmos w=200u l=1u ng=20
xm2 f2 inn tail tail sg13_hv_pmos w=200u l=1u ng=20

* folding sinks, 40 uA
* Long for matching, and wide so that their saturation voltage stays near
* 0.18 V at slow_hot, which leaves the cascode room down to 0.4 V.
xm3 f1 vbn agnd agnd sg13_hv_nmos w=216u l=4u ng=24
xm4 f2 vbn agnd agnd sg13_hv_nmos w=216u l=4u ng=24

* NMOS cascodes
* L = 2u, because the sinks' own output resistance is low so close to saturation
xm5 x vbnc f1 agnd sg13_hv_nmos w=80u l=2u ng=8
xm6 out vbnc f2 agnd sg13_hv_nmos w=80u l=2u ng=8

* PMOS cascode mirror, 10 uA a side
xm7 a x avin avin sg13_hv_pmos w=20u l=4u ng=2
xm8 b x avin avin sg13_hv_pmos w=20u l=4u ng=2
xm9 x vbpc a avin sg13_hv_pmos w=20u l=1u ng=2
xm10 out vbpc b avin sg13_hv_pmos w=20u l=1u ng=2

* wiring
xcw1 f1 agnd cparasitic c=5f
xcw2 f2 agnd cparasitic c=5f
xcw3 x agnd cparasitic c=5f
xcw4 tail agnd cparasitic c=5f
xcw5 out agnd cparasitic c=10f
.ends ota_fc
