* Ring damper: sw to the output through rppd while zc_latch holds both switches off
.subckt ring_damper avin agnd pgnd hold clk pwm sw out

* idle = not clk and not pwm
xn1 idle clk agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xn2 idle pwm agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1
xp1 i1 clk avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xp2 idle pwm i1 avin sg13_hv_pmos w=4u l=0.4u ng=1

* stop = not (hold and idle)
xn3 stop hold s1 agnd sg13_hv_nmos w=2u l=0.45u ng=1
xn4 s1 idle agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xp3 stop hold avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xp4 stop idle avin avin sg13_hv_pmos w=2u l=0.4u ng=1

* Turn-on delay. hold rises before the driver has pulled gn down, so late
* rises through an RC of about 6 ns and the switches close 4 to 7 ns after
* the NMOS has let go. late falls through a plain NMOS, so clk still opens
* the switches within a nanosecond.
xn5 late stop agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xp5 l1 stop avin avin sg13_hv_pmos w=2u l=0.4u ng=1
xr1 l1 late agnd rppd w=1u l=160u b=0
xc1 late agnd cap_cmim w=10u l=10u

* a and b, low and high while on
xn6 a late agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1
xp6 a late avin avin sg13_hv_pmos w=4u l=0.4u ng=1
xn7 b a agnd agnd sg13_hv_nmos w=4u l=0.45u ng=1
xp7 b a avin avin sg13_hv_pmos w=8u l=0.4u ng=1

* switch gate drivers, gn_d high and gp_d low while on; the wide pull-up
* holds gp_d at avin against the kick through the PMOS gate when sw slews
xn8 gn_d a agnd agnd sg13_hv_nmos w=10u l=0.45u ng=1
xp8 gn_d a avin avin sg13_hv_pmos w=10u l=0.4u ng=1
xn9 gp_d b agnd agnd sg13_hv_nmos w=20u l=0.45u ng=1
xp9 gp_d b avin avin sg13_hv_pmos w=80u l=0.4u ng=1

* Damping resistor, about 265 Ohm at tt. With the switches (40 to 130 Ohm)
* that is near the 360 Ohm of the ring, and 10 um carries its 7 mA peak.
xrd sw mid agnd rppd w=10u l=10u b=0

* Series PMOS and NMOS. mid follows sw from -1 V to VIN + 0.7 V while the
* damper is off, so only the PMOS touches it: an NMOS with its gate and body
* at ground would conduct from mid once sw is a threshold below ground.
* The PMOS well is x, which leaves it without body effect while on, where
* its Vsg is only the 1.2 V of out. While off, xsh holds x at avin, so the
* PMOS blocks over the whole swing of mid and the NMOS blocks x from out.
* xcx keeps x still when sw slews, because whatever moves x couples
* through the NMOS into out.
* PMOS 600 um, 25 to 45 Ohm at 1.2 V Vsg over the corners
xmp mid gp_d x x sg13_hv_pmos w=600u l=0.5u ng=60
* NMOS 100 um, 30 to 65 Ohm, kept small for its drain-source capacitance to out
xmn x gn_d out pgnd sg13_hv_nmos w=100u l=0.6u ng=10
* xsh small, because its gate is gn_d and picks up x through it
xsh x gn_d avin avin sg13_hv_pmos w=4u l=0.5u ng=1
* 1.35 pF
xcx x avin cap_cmim w=30u l=30u

xcw1 idle agnd cparasitic c=5f
xcw2 stop agnd cparasitic c=5f
xcw3 late agnd cparasitic c=5f
xcw4 a agnd cparasitic c=5f
xcw5 b agnd cparasitic c=5f
xcw6 gn_d agnd cparasitic c=10f
xcw7 gp_d agnd cparasitic c=10f
xcw8 mid agnd cparasitic c=10f
xcw9 x agnd cparasitic c=10f
.ends ring_damper
