* Non-overlap logic that senses both power gates and sw
.subckt deadtime avin agnd pwm hold gp gn sw dp dn

* gn sensed low, threshold near 0.8 V
* The weak long PMOS also makes the rise of gnlo slow, which gives the
* PMOS turn-on its 1 ns of dead time at fast_cold without a delay chain.
xsn1 gnlo gn agnd agnd sg13_hv_nmos w=6u l=0.45u ng=1
xsp1 gnlo gn avin avin sg13_hv_pmos w=1u l=1.4u ng=1

* gp sensed high, threshold 0.9 to 1.1 V under avin, where the PMOS has let go of 0.2 A
* The weak long NMOS makes gphin slow. It turns the NMOS on only where sw
* does not fall after the PMOS turn-off, with the inductor current near zero
* or reversed. The zcd no longer needs that delay to recover within the
* zc_latch blank, because xh1 in zcd.spice holds it untripped while sw is high.
xsn2 gphin gp agnd agnd sg13_hv_nmos w=0.5u l=1.4u ng=1
xsp2 gphin gp avin avin sg13_hv_pmos w=8u l=0.4u ng=1

* dp = pwm and gnlo, NAND and a 2:1 inverter for the driver input
xna1 dpn pwm x1 agnd sg13_hv_nmos w=4u l=0.45u ng=1
xna2 x1 gnlo agnd agnd sg13_hv_nmos w=4u l=0.45u ng=1
xpa1 dpn pwm avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xpa2 dpn gnlo avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xni1 dp dpn agnd agnd sg13_hv_nmos w=6u l=0.45u ng=1
xpi1 dp dpn avin avin sg13_hv_pmos w=12u l=0.4u ng=2

* dn = not pwm, not hold, and gp sensed high or sw sensed low
* The pull-up is on whenever pwm is low, and the series pair xns and xno3
* holds dn low against it until either sw or gphin falls. sw only falls
* once the PMOS carries less than the inductor current, so the NMOS can
* turn on from that edge without waiting for gp. xns takes sw at its gate,
* from -1 V to VIN plus a diode drop, which an NMOS from agnd bears better
* than a PMOS from avin would.
xpo1 y1 pwm avin avin sg13_hv_pmos w=8u l=0.5u ng=1
xpo2 dn hold y1 avin sg13_hv_pmos w=8u l=0.5u ng=1
xno1 dn pwm agnd agnd sg13_hv_nmos w=4u l=0.6u ng=1
xno2 dn hold agnd agnd sg13_hv_nmos w=2u l=0.6u ng=1

* pair twice as wide as the pull-up, so dn stays under 0.2 V while they fight
xns dn sw x2 agnd sg13_hv_nmos w=16u l=0.6u ng=2
xno3 x2 gphin agnd agnd sg13_hv_nmos w=16u l=0.6u ng=2

xcw1 gnlo agnd cparasitic c=5f
xcw2 gphin agnd cparasitic c=5f
xcw3 dpn agnd cparasitic c=5f
.ends deadtime
