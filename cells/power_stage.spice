* Power switches of the buck stage
.subckt power_stage pvin pgnd gp gn sw

* high side, 15 mm for 0.32 ohm at tt (4.8 kohm*um), 10 um fingers.
* Both switches are split into 1 mm cells because the model puts a
* fixed gate resistance on each instance; one instance would add a
* 1 ns gate RC that a strapped layout does not have.

xmp1 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp2 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp3 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp4 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp5 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp6 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp7 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp8 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp9 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp10 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp11 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp12 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp13 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp14 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100
xmp15 sw gp pvin pvin sg13_hv_pmos w=1000u l=0.4u ng=100

* low side, 6.4 mm for 0.22 ohm at tt (1.42 kohm*um); 5 um fingers so
* that the zcd replica is exactly one finger of this device

xmn1 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn2 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn3 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn4 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn5 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn6 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn7 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn8 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn9 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn10 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn11 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn12 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn13 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn14 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn15 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80
xmn16 sw gn pgnd pgnd sg13_hv_nmos w=400u l=0.45u ng=80

.ends power_stage
