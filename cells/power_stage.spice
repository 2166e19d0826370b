* Power switches of the buck stage
.subckt power_stage pvin pgnd gp gn sw

* The model's gate resistance (rgo) is divided by m, so one instance with
* m equals as many separate cells and keeps the gate RC of a strapped layout.

* high side, 18 mm for 0.33 Ohm at tt (5.9 kOhm um at the rated 0.5 um), 10 um fingers
xmp sw gp pvin pvin sg13_hv_pmos w=1000u l=0.5u ng=100 m=18

* low side, 8 mm for 0.24 Ohm at tt (1.89 kOhm um at the rated 0.6 um), 5 um
* fingers so that the zcd replica is exactly one finger of this device
xmn sw gn pgnd pgnd sg13_hv_nmos w=500u l=0.6u ng=100 m=16
.ends power_stage
