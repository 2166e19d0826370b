* Folded-cascode error amplifier, PMOS input pair
.subckt ota_fc avin agnd inp inn out ib

* bias from the 10 uA sink on ib
xmb ib ib avin avin sg13_hv_pmos w=10u l=2u ng=2
xmbn vbn ib avin avin sg13_hv_pmos w=10u l=2u ng=2
xmbc vbnc ib avin avin sg13_hv_pmos w=5u l=2u ng=1
xmn0 vbn vbn agnd agnd sg13_hv_nmos w=27u l=4u ng=3
xmpc vbpc vbn agnd agnd sg13_hv_nmos w=6.75u l=4u ng=1

* cascode gates
* Narrow diodes set the folding nodes near 0.3 V and the mirror drains
* near avin - 0.4 V, so the output keeps 60 dB from 0.4 V to avin - 0.5 V.
xmnc vbnc vbnc agnd agnd sg13_hv_nmos w=3u l=4u ng=1
xmpd vbpc vbpc avin avin sg13_hv_pmos w=1.5u l=4u ng=1

* tail, 60 uA
xmt tail ib avin avin sg13_hv_pmos w=60u l=2u ng=12

* input pair
* Large and in weak inversion for Gm near 0.42 mS and 0.3 mV of Vt
* mismatch a device. The wells sit on the tail to keep Vsg low.
xm1 f1 inp tail tail sg13_hv_pmos w=200u l=1u ng=20
xm2 f2 inn tail tail sg13_hv_pmos w=200u l=1u ng=20

* folding sinks, 40 uA
* Long and in strong inversion, so their offset is reduced by the gm ratio
xm3 f1 vbn agnd agnd sg13_hv_nmos w=108u l=4u ng=12
xm4 f2 vbn agnd agnd sg13_hv_nmos w=108u l=4u ng=12

* NMOS cascodes
xm5 x vbnc f1 agnd sg13_hv_nmos w=40u l=1u ng=4
xm6 out vbnc f2 agnd sg13_hv_nmos w=40u l=1u ng=4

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
