* Power-on reset, released after a few clk pulses once bias_ok is high
.subckt por avin agnd bias_ok clk por_n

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

* output, with a weak pull-up that latches n2 once it crosses
* xmr overrides the 0.5u/4u latch, so a low bias_ok always resets.
xm1n m1 n2 agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xm1p m1 n2 avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xmfb n2 m1 avin avin sg13_hv_pmos w=0.5u l=4u ng=1
xm2n por_n m1 agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xm2p por_n m1 avin avin sg13_hv_pmos w=4u l=0.4u ng=1

* wiring
xcw1 n2 agnd cparasitic c=5f
xcw2 por_n agnd cparasitic c=10f
.ends por
