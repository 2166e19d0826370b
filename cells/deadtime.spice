* Non-overlap logic that senses both power gates
.subckt deadtime avin agnd pwm hold gp gn dp dn

* gn sensed low: threshold near 0.9 V, well under the on level
xsn1 gnlo gn agnd agnd sg13_hv_nmos w=6u l=0.45u ng=1
xsp1 gnlo gn avin avin sg13_hv_pmos w=1u l=0.4u ng=1

* gp sensed high: threshold about 1 V under avin
xsn2 gphin gp agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xsp2 gphin gp avin avin sg13_hv_pmos w=8u l=0.4u ng=1

* sense delays, long devices for about 0.5 ns a pair
xdn1 gnlo1 gnlo agnd agnd sg13_hv_nmos w=1u l=1u ng=1
xdp1 gnlo1 gnlo avin avin sg13_hv_pmos w=2u l=1u ng=1
xdn2 gnlo2 gnlo1 agnd agnd sg13_hv_nmos w=1u l=1u ng=1
xdp2 gnlo2 gnlo1 avin avin sg13_hv_pmos w=2u l=1u ng=1
xdn3 gphin1 gphin agnd agnd sg13_hv_nmos w=1u l=1u ng=1
xdp3 gphin1 gphin avin avin sg13_hv_pmos w=2u l=1u ng=1
xdn4 gphin2 gphin1 agnd agnd sg13_hv_nmos w=1u l=1u ng=1
xdp4 gphin2 gphin1 avin avin sg13_hv_pmos w=2u l=1u ng=1

* dp = pwm and gnlo
xna1 dpn pwm x1 agnd sg13_hv_nmos w=4u l=0.45u ng=1
xna2 x1 gnlo2 agnd agnd sg13_hv_nmos w=4u l=0.45u ng=1
xpa1 dpn pwm avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xpa2 dpn gnlo2 avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xni1 dp dpn agnd agnd sg13_hv_nmos w=6u l=0.45u ng=1
xpi1 dp dpn avin avin sg13_hv_pmos w=12u l=0.4u ng=2

* dn = not pwm, not hold, gp high
xpo1 y1 pwm avin avin sg13_hv_pmos w=10u l=0.4u ng=1
xpo2 y2 hold y1 avin sg13_hv_pmos w=10u l=0.4u ng=1
xpo3 dn gphin2 y2 avin sg13_hv_pmos w=10u l=0.4u ng=1
xno1 dn pwm agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xno2 dn hold agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xno3 dn gphin2 agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1

xcw1 gnlo agnd cparasitic c=5f
xcw2 gphin agnd cparasitic c=5f
xcw3 dpn agnd cparasitic c=5f
xcw4 gnlo1 agnd cparasitic c=5f
xcw5 gnlo2 agnd cparasitic c=5f
xcw6 gphin1 agnd cparasitic c=5f
xcw7 gphin2 agnd cparasitic c=5f
.ends deadtime
