* Power-on reset, released after a few clk pulses once bias_ok is high and avin is above its lockout
.subckt por avin agnd vref ib bias_ok clk por_n

* input inverters
xmcn clkb clk agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xmcp clkb clk avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xmon okb bias_ok agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xmop okb bias_ok avin avin sg13_hv_pmos w=2u l=0.4u ng=1

* charge pump
* c1 fills from avin while clk is high and then shares its charge with c2. As c2 is
* about 8 c1, n2 reaches the inverter threshold after about six clk pulses.
xms1 n1 clkb avin avin sg13_hv_pmos w=1u l=0.4u ng=1
xms2 n1 clkb n2 agnd sg13_hv_nmos w=1u l=0.45u ng=1
xc1 n1 agnd cap_cmim w=4.5u l=4.5u
xc2 n2 agnd cap_cmim w=13u l=13u

* held empty until bias_ok is high
xmr n2 okb agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1

* count latch
* xmr overrides the 0.5u/4u pull-up, so a low bias_ok always resets.
xm1n m1 n2 agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xm1p m1 n2 avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xmfb n2 m1 avin avin sg13_hv_pmos w=0.5u l=4u ng=1

* lockout divider
* tap reaches vref at avin = 2.85 V while xsw shorts xrh, and at 2.65 V once it is open.
* Only ratios of one rppd enter, so the trips hold over process and temperature.
xrt avin tap agnd rppd w=1u l=4400u b=0
xrb tap h agnd rppd w=1u l=1173u b=0
xrh h agnd agnd rppd w=1u l=114u b=0

* hysteresis
* xsw carries the divider's 2 uA, so its few hundred Ohm move the trip by under 1 mV.
xsw h uv agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1

* lockout comparator, o high while tap is above vref
* The tail is half of droop's diode, 5 uA at tt. The pair and its load are large so that
* the input offset stays near 1 mV sigma, about 5 mV at avin through the divider.
xmtl tail ib avin avin sg13_hv_pmos w=2u l=2u ng=1
xmp1 d tap tail tail sg13_hv_pmos w=32u l=4u ng=4
xmp2 o vref tail tail sg13_hv_pmos w=32u l=4u ng=4
xmn1 d d agnd agnd sg13_hv_nmos w=12u l=12u ng=2
xmn2 o d agnd agnd sg13_hv_nmos w=12u l=12u ng=2

* gain stage, g low while avin is good
* The load's 2.5 uA and the NMOS at the mirror's current density put the switching
* point near o at balance.
xmgl g ib avin avin sg13_hv_pmos w=1u l=2u ng=1
xmgn g o agnd agnd sg13_hv_nmos w=2u l=2u ng=1

* unbiased while bias_ok is low, so held at undervoltage
xmoh o okb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xmgh g bias_ok avin avin sg13_hv_pmos w=1u l=0.4u ng=1

* squaring inverters, uv high below the lockout
xi1n okv g agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xi1p okv g avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xi2n uv okv agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xi2p uv okv avin avin sg13_hv_pmos w=2u l=0.4u ng=1

* output, por_n = count done and avin good
* A dip below the lockout pulls por_n low without a new count, as long as bias_ok stays high.
xm2n por_n m1 agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xm2u por_n uv agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xm2p pu m1 avin avin sg13_hv_pmos w=8u l=0.4u ng=1
xm2q por_n uv pu avin sg13_hv_pmos w=8u l=0.4u ng=1

* wiring
xcw1 n2 agnd cparasitic c=5f
xcw2 por_n agnd cparasitic c=10f
xcw3 o agnd cparasitic c=5f
xcw4 tap agnd cparasitic c=10f
xcw5 g agnd cparasitic c=5f
.ends por
