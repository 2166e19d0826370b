* Soft start, vc hold under the ramp valley and pulse skip
.subckt softstart avin agnd vref ib por_n vc ss skip

* por = not por_n
xmpi por por_n avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmni por por_n agnd agnd sg13_hv_nmos w=0.5u l=0.5u ng=1

* vref forced across the tap string, 1 uA
* The pin sees only the pair's gate, because the host drives vref through 1 kOhm.
* The pair is narrow and long, so its tail sits well above the follower's gate
* (vref + 0.7 V) and the pair stays saturated. Its remaining systematic offset
* leaves rs about 5 mV under vref, so the hold measures 0.524 V.
xmvt vtail ib avin avin sg13_hv_pmos w=1u l=2u ng=1
xmv1 vd vref vtail vtail sg13_hv_pmos w=2u l=8u ng=1
xmv2 vg rs vtail vtail sg13_hv_pmos w=2u l=8u ng=1
xmv3 vd vd agnd agnd sg13_hv_nmos w=2u l=4u ng=1
xmv4 vg vd agnd agnd sg13_hv_nmos w=2u l=4u ng=1
xmvf dd vg rs agnd sg13_hv_nmos w=4u l=2u ng=1
xcvg vg agnd cap_cmim w=25.8u l=25.8u

* tap string, 600k
* The taps are fractions of rs: upper skip threshold 0.9458 (0.5675 V at
* vref), lower skip threshold 0.9375 (0.5625 V) and hold level 0.8833 (0.53 V).
* The comparator's lag adds about 4 mV of hysteresis to the taps' 5 mV.
xrs1 rs tu agnd rppd w=1u l=125.8u b=0
xrs2 tu tl agnd rppd w=1u l=19.35u b=0
xrs3 tl th agnd rppd w=1u l=125.8u b=0
xrs4 th agnd agnd rppd w=1u l=2050.6u b=0

* charge current, 1/20 of vref over the string
* 50 nA into 3.43 pF brings ss to vref in 20 R C, 41 us. The fingers of
* both devices are 1 um wide, so the ratio holds. The ramp then spans 34 to
* 53 us over the corners and crossings, near the middle of the 30 to 60 us
* window.
xmd dd dd avin avin sg13_hv_pmos w=20u l=8u ng=20
xmo ss dd avin avin sg13_hv_pmos w=1u l=8u ng=1

* soft-start capacitor, emptied while por_n is low
xcs ss agnd cap_cmim w=47.84u l=47.84u
xmsr ss por agnd agnd sg13_hv_nmos w=1u l=0.5u ng=1

* hold bias, on only while por_n is low
xmhp gh por_n ib avin sg13_hv_pmos w=1u l=0.5u ng=1
xmhu gh por avin avin sg13_hv_pmos w=1u l=0.5u ng=1

* hold amplifier, vc to the hold tap
xmht htail gh avin avin sg13_hv_pmos w=1u l=2u ng=1
xmh1 hd vc htail htail sg13_hv_pmos w=4u l=2u ng=1
xmh2 ha th htail htail sg13_hv_pmos w=4u l=2u ng=1
xmh3 hd hd agnd agnd sg13_hv_nmos w=2u l=4u ng=1
xmh4 ha hd agnd agnd sg13_hv_nmos w=2u l=4u ng=1
xmhk ha por_n agnd agnd sg13_hv_nmos w=0.5u l=0.5u ng=1

* hold output stage, 80 uA
* The load carries 80 uA at tt and about 47 uA at ff_wcs_cold, where the
* reference is lowest, so that it still sources the 40 uA that ota_fc can
* sink from vc. With 60 uA it fell short there and vc dropped to ground.
xmhl ho gh avin avin sg13_hv_pmos w=32u l=2u ng=8
xmhn ho ha agnd agnd sg13_hv_nmos w=20u l=1u ng=4
xchc ha ho cap_cmim w=18.26u l=18.26u

* hold switch
* ho is pulled to agnd while the hold is off, because with its bias gone the output stage leaves it
* floating, and the converter's operating point then failed to converge.
xmhw ho por vc agnd sg13_hv_nmos w=4u l=0.5u ng=1
xmhz ho por_n agnd agnd sg13_hv_nmos w=0.5u l=0.6u ng=1

* vc filter into the skip comparator, 20 ns with the pair's gate
xrf vc vcf agnd rppd w=1u l=464u b=0
xcf vcf agnd cap_cmim w=10.5u l=10.5u

* skip comparator, co high while vcf is above thr
xmct ctail ib avin avin sg13_hv_pmos w=2u l=2u ng=1
xmc1 cd vcf ctail ctail sg13_hv_pmos w=8u l=2u ng=2
xmc2 co thr ctail ctail sg13_hv_pmos w=8u l=2u ng=2
xmc3 cd cd agnd agnd sg13_hv_nmos w=2u l=2u ng=1
xmc4 co cd agnd agnd sg13_hv_nmos w=2u l=2u ng=1

* gain stage at the load's current density, cn low while vc is above
xmcl cn ib avin avin sg13_hv_pmos w=2u l=2u ng=1
xmcn cn co agnd agnd sg13_hv_nmos w=4u l=2u ng=1

* above = not cn
xmap above cn avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xman above cn agnd agnd sg13_hv_nmos w=0.5u l=0.5u ng=1

* skip = not (above and por_n)
xmk1 skip above avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmk2 skip por_n avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmk3 skip above ks agnd sg13_hv_nmos w=1u l=0.5u ng=1
xmk4 ks por_n agnd agnd sg13_hv_nmos w=1u l=0.5u ng=1
xmkp skipn skip avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmkn skipn skip agnd agnd sg13_hv_nmos w=0.5u l=0.5u ng=1

* threshold select, 5 mV of hysteresis
xmtu thr skip tu agnd sg13_hv_nmos w=1u l=0.5u ng=1
xmtl thr skipn tl agnd sg13_hv_nmos w=1u l=0.5u ng=1

* wiring
xcw1 rs agnd cparasitic c=5f
xcw2 thr agnd cparasitic c=5f
xcw3 co agnd cparasitic c=5f
xcw4 cn agnd cparasitic c=5f
xcw5 ss agnd cparasitic c=10f
xcw6 skip agnd cparasitic c=10f
xcw7 ho agnd cparasitic c=5f
.ends softstart
