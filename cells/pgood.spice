* Power-good output, fb window with hysteresis, soft start past vref and por_n
.subckt pgood avin agnd fb vref ss ib por_n pgood

* No bias diode here. Every PMOS on ib mirrors droop's 4u/2u diode, which
* carries 10 uA.

* fb divider, 1.25 MOhm
* lo reaches vref at fb = 1.08 V and hi at fb = 1.14 V.
xrt fb lo agnd rppd w=1u l=2160u b=0
xrm lo hi agnd rppd w=1u l=142.1u b=0
xrb hi agnd agnd rppd w=1u l=2557.9u b=0

* tap select, hi while fb is out of the window, lo once it is in
* The comparator's own decision moves its input by 33 mV, so the window
* has 60 mV of hysteresis at fb ahead of the filter.
xmsh g fbokn hi agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmsl g fbok lo agnd sg13_hv_nmos w=1u l=0.6u ng=1

* window comparator, wout low while g is above vref
* The pair's area keeps each threshold's spread near 1.2 mV sigma at fb.
xmwt wtail ib avin avin sg13_hv_pmos w=2u l=2u ng=1
xmw1 wd vref wtail wtail sg13_hv_pmos w=40u l=2u ng=4
xmw2 wout g wtail wtail sg13_hv_pmos w=40u l=2u ng=4
xmw3 wd wd agnd agnd sg13_hv_nmos w=4u l=8u ng=1
xmw4 wout wd agnd agnd sg13_hv_nmos w=4u l=8u ng=1

* window gain stage and buffers, fbok high while fb is in the window
xmwl wg ib avin avin sg13_hv_pmos w=1u l=8u ng=1
xmwn wg wout agnd agnd sg13_hv_nmos w=1u l=8u ng=1
xmwi1 fbokn wg avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmwi2 fbokn wg agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmwi3 fbok fbokn avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmwi4 fbok fbokn agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1

* soft-start comparator, sout low while ss is above vref
* ss climbs to avin, where its input device simply turns off.
xmst stail ib avin avin sg13_hv_pmos w=1u l=2u ng=1
xms1 sd vref stail stail sg13_hv_pmos w=4u l=2u ng=1
xms2 sout ss stail stail sg13_hv_pmos w=4u l=2u ng=1
xms3 sd sd agnd agnd sg13_hv_nmos w=2u l=8u ng=1
xms4 sout sd agnd agnd sg13_hv_nmos w=2u l=8u ng=1

* soft-start gain stage and buffers, ssok high once ss is past vref
xmsg sg ib avin avin sg13_hv_pmos w=1u l=8u ng=1
xmsn sg sout agnd agnd sg13_hv_nmos w=1u l=8u ng=1
xmsi1 ssokn sg avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmsi2 ssokn sg agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmsi3 ssok ssokn avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmsi4 ssok ssokn agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1

* condn low while fbok, ssok and por_n are all high
xmc1 condn fbok avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmc2 condn ssok avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmc3 condn por_n avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmc4 condn fbok c1 agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmc5 c1 ssok c2 agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmc6 c2 por_n agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1

* filter bias, source and sink near 0.6 uA each
xmfp fn ib avin avin sg13_hv_pmos w=1u l=8u ng=1
xmfd fn fn agnd agnd sg13_hv_nmos w=1u l=8u ng=1

* filter, dly ramps at about 0.4 V/us each way
* The Schmitt trigger switches near 2.0 V rising and 1.1 V falling, so
* pgood moves about 5 us after its conditions at tt, 4.5 to 7.7 us at the
* other corners and 2.5 to 9.7 us at the crossings (pgood bench, schematic).
* A dip below 90% shorter than about 2 us, or 10 periods of the 4 MHz
* ripple, never reaches the pin, while a lasting fault shows within 10 us,
* well inside the 40 us soft start.
xmfs1 fsrc ib avin avin sg13_hv_pmos w=1u l=8u ng=1
xmfs2 dly condn fsrc avin sg13_hv_pmos w=1u l=0.5u ng=1
xmfk2 dly condn fsnk agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmfk1 fsnk fn agnd agnd sg13_hv_nmos w=1u l=8u ng=1
xcf dly agnd cap_cmim w=31u l=31u

* lockout empties the filter at once, so every restart waits again
xmpi1 porb por_n avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmpi2 porb por_n agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmfr dly porb agnd agnd sg13_hv_nmos w=2u l=0.6u ng=1

* Schmitt trigger on dly, filtn low once dly is past its upper threshold
xmt1 ta dly avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmt2 filtn dly ta avin sg13_hv_pmos w=1u l=0.5u ng=1
xmt3 filtn dly tb agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmt4 tb dly agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmt5 ta filtn agnd avin sg13_hv_pmos w=1u l=0.5u ng=1
xmt6 tb filtn avin agnd sg13_hv_nmos w=1u l=0.6u ng=1
xmti1 filt filtn avin avin sg13_hv_pmos w=1u l=0.5u ng=1
xmti2 filt filtn agnd agnd sg13_hv_nmos w=1u l=0.6u ng=1

* pgn low while filt and por_n are high, por_n acting past the filter
xmo1 pgn filt avin avin sg13_hv_pmos w=2u l=0.5u ng=1
xmo2 pgn por_n avin avin sg13_hv_pmos w=2u l=0.5u ng=1
xmo3 pgn filt o1 agnd sg13_hv_nmos w=2u l=0.6u ng=1
xmo4 o1 por_n agnd agnd sg13_hv_nmos w=2u l=0.6u ng=1

* pin driver, 5 pF
xmd1 pgood pgn avin avin sg13_hv_pmos w=8u l=0.5u ng=1
xmd2 pgood pgn agnd agnd sg13_hv_nmos w=4u l=0.6u ng=1

* wiring
xcw1 g agnd cparasitic c=5f
xcw2 wout agnd cparasitic c=5f
xcw3 sout agnd cparasitic c=5f
xcw4 condn agnd cparasitic c=5f
xcw5 dly agnd cparasitic c=5f
xcw6 pgn agnd cparasitic c=10f
xcw7 filtn agnd cparasitic c=5f
xcw8 filt agnd cparasitic c=5f
xcw9 ta agnd cparasitic c=2f
xcw10 tb agnd cparasitic c=2f
.ends pgood
