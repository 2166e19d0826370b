* PWM comparator: out high when the ramp (inp) is above vc (inn)
.subckt pwm_comp avin agnd inp inn out ib

* bias: ib ends in its own diode; 5 uA into an NMOS diode, 30 uA sink
* for ota_dp, whose tail then runs at 60 uA for speed
xb1 ib ib avin avin sg13_hv_pmos w=4u l=2u ng=1
xb2 nb ib avin avin sg13_hv_pmos w=2u l=2u ng=1
xb3 nb nb agnd agnd sg13_hv_nmos w=2u l=2u ng=1
xb4 ibo nb agnd agnd sg13_hv_nmos w=12u l=2u ng=6

* input stage
xin avin agnd inp inn o1 ibo ota_dp

* gain stage, short NMOS on o1 against a 20 uA load
xg1 o2 o1 agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xg2 o2 ib avin avin sg13_hv_pmos w=4u l=1u ng=1

* o1 is clamped about |Vtp| above nb so that it comes back quickly from
* its high state
xcl agnd nb o1 o1 sg13_hv_pmos w=1u l=0.4u ng=1

* squaring inverters
xn1 o3 o2 agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp1 o3 o2 avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xn2 o4 o3 agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xp2 o4 o3 avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xn3 out o4 agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xp3 out o4 avin avin sg13_hv_pmos w=4u l=0.4u ng=1

xcw1 nb agnd cparasitic c=5f
xcw2 o1 agnd cparasitic c=5f
xcw3 o2 agnd cparasitic c=5f
.ends pwm_comp
