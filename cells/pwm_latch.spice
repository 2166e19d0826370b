* PWM latch, set on the falling edge of clk, reset by rst after a blank
.subckt pwm_latch avin agnd clk rst por_n skip pwm

* por = not por_n
xn1 por por_n agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp1 por por_n avin avin sg13_hv_pmos w=2u l=0.4u ng=1

* clk delayed by three slow inverters, about 2 ns, for the set pulse
xn2 c1 clk agnd agnd sg13_hv_nmos w=1u l=1u ng=1
xp2 c1 clk avin avin sg13_hv_pmos w=2u l=1u ng=1
xn3 c2 c1 agnd agnd sg13_hv_nmos w=1u l=1u ng=1
xp3 c2 c1 avin avin sg13_hv_pmos w=2u l=1u ng=1
xn4 c3 c2 agnd agnd sg13_hv_nmos w=1u l=1u ng=1
xp4 c3 c2 avin avin sg13_hv_pmos w=2u l=1u ng=1

* set = clk low and c3 still low and no por and no skip
* softstart raises skip while vc lies below the ramp valley. Without it the 12 ns reset blank
* makes a pulse every cycle, which into an output near 0 V drives the inductor to about 240 mA.
xn5 set clk agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn6 set c3 agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn7 set por agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn7s set skip agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp5 s1 clk avin avin sg13_hv_pmos w=8u l=0.4u ng=1
xp6 s2 c3 s1 avin sg13_hv_pmos w=8u l=0.4u ng=1
xp7 s3 por s2 avin sg13_hv_pmos w=8u l=0.4u ng=1
xp7s set skip s3 avin sg13_hv_pmos w=8u l=0.4u ng=1

* blank: bx is held low while clk is high and recovers through the
* rppd resistor after it falls; RC of 17 ns crosses mid supply at 12 ns
xn8 bx clk agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xp8 b1 clk avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xr1 b1 bx agnd rppd w=1u l=133u b=0
xc1 bx agnd cap_cmim w=18.26u l=18.26u

* blank = not bx, rstn = not rst
xn9 blank bx agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp9 blank bx avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xn10 rstn rst agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp10 rstn rst avin avin sg13_hv_pmos w=2u l=0.4u ng=1

* reset = rst and not blank
xn11 rsto rstn agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn12 rsto blank agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp11 r1 rstn avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xp12 rsto blank r1 avin sg13_hv_pmos w=4u l=0.4u ng=1

* NOR latch, q reset by rsto or por, set by set
xn13 q rsto agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn14 q por agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn15 q qb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp13 q1 rsto avin avin sg13_hv_pmos w=6u l=0.4u ng=1
xp14 q2 por q1 avin sg13_hv_pmos w=6u l=0.4u ng=1
xp15 q qb q2 avin sg13_hv_pmos w=6u l=0.4u ng=1
xn16 qb set agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn17 qb q agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp16 q3 set avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xp17 qb q q3 avin sg13_hv_pmos w=4u l=0.4u ng=1

* output buffer for the deadtime inputs
xn18 pwm qb agnd agnd sg13_hv_nmos w=3u l=0.45u ng=1
xp18 pwm qb avin avin sg13_hv_pmos w=6u l=0.4u ng=1

xcw1 c3 agnd cparasitic c=5f
xcw2 set agnd cparasitic c=5f
xcw3 bx agnd cparasitic c=5f
xcw4 rsto agnd cparasitic c=5f
xcw5 q agnd cparasitic c=5f
xcw6 qb agnd cparasitic c=5f
.ends pwm_latch
