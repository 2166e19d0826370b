* Plain differential-pair OTA, PMOS input, NMOS mirror load
.subckt ota_dp avin agnd inp inn out ib

* bias: ib sinks from this diode, tail is twice ib
xmb ib ib avin avin sg13_hv_pmos w=4u l=2u ng=1
xmt tail ib avin avin sg13_hv_pmos w=8u l=2u ng=2

* input pair, wide and short for input range near the upper rail
xm1 d1 inp tail avin sg13_hv_pmos w=20u l=1u ng=2
xm2 out inn tail avin sg13_hv_pmos w=20u l=1u ng=2

* mirror load, long for matching
xm3 d1 d1 agnd agnd sg13_hv_nmos w=4u l=2u ng=1
xm4 out d1 agnd agnd sg13_hv_nmos w=4u l=2u ng=1

xcw1 tail agnd cparasitic c=5f
xcw2 d1 agnd cparasitic c=5f
xcw3 out agnd cparasitic c=5f
.ends ota_dp
