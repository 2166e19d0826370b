* Zero-current latch: zc sets hold after a blank from the NMOS turn-on,
* the PMOS turn-on clears it
.subckt zc_latch avin agnd zc gp gn por_n hold

* por = not por_n, gnb = not gn
xn1 por por_n agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp1 por por_n avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xn2 gnb gn agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp2 gnb gn avin avin sg13_hv_pmos w=2u l=0.4u ng=1

* blank: zx is held low while gn is low and recovers through the rppd
* resistor once the NMOS is on; RC of 21 ns crosses mid supply near 14 ns,
* which leaves the zcd 2 ns to recover at fast_cold
xn3 zx gnb agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xp3 z1 gnb avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xr1 z1 zx agnd rppd w=1u l=160u b=0
xc1 zx agnd cap_cmim w=18.26u l=18.26u

* blank = not zx, zcn = not zc
xn4 blank zx agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp4 blank zx avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xn5 zcn zc agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp5 zcn zc avin avin sg13_hv_pmos w=2u l=0.4u ng=1

* set = zc and not blank
xn6 set zcn agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn7 set blank agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp6 s1 zcn avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xp7 set blank s1 avin sg13_hv_pmos w=4u l=0.4u ng=1

* clear = gp low and no por
xn8 clr gp agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn9 clr por agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp8 c1 gp avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xp9 clr por c1 avin sg13_hv_pmos w=4u l=0.4u ng=1

* NOR latch, q set by set or por, cleared by clr
xn10 qb set agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn11 qb por agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn12 qb q agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp10 q1 set avin avin sg13_hv_pmos w=6u l=0.4u ng=1
xp11 q2 por q1 avin sg13_hv_pmos w=6u l=0.4u ng=1
xp12 qb q q2 avin sg13_hv_pmos w=6u l=0.4u ng=1
xn13 q clr agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn14 q qb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp13 q3 clr avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xp14 q qb q3 avin sg13_hv_pmos w=4u l=0.4u ng=1

* output buffer for the deadtime input
xn15 hold qb agnd agnd sg13_hv_nmos w=3u l=0.45u ng=1
xp15 hold qb avin avin sg13_hv_pmos w=6u l=0.4u ng=1

xcw1 zx agnd cparasitic c=5f
xcw2 set agnd cparasitic c=5f
xcw3 clr agnd cparasitic c=5f
xcw4 q agnd cparasitic c=5f
xcw5 qb agnd cparasitic c=5f
.ends zc_latch
