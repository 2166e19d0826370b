* Tapered gate drivers for the power switches
.subckt driver pvin pgnd dp dn gp gn

* high side, three stages with a taper of 4: dp high pulls gp low
xp1 a1 dp pvin pvin sg13_hv_pmos w=80u l=0.5u ng=8
xn1 a1 dp pgnd pgnd sg13_hv_nmos w=40u l=0.6u ng=4
xp2 a2 a1 pvin pvin sg13_hv_pmos w=300u l=0.5u ng=30
xn2 a2 a1 pgnd pgnd sg13_hv_nmos w=160u l=0.6u ng=16
xp3 gp a2 pvin pvin sg13_hv_pmos w=1200u l=0.5u ng=120
xn3 gp a2 pgnd pgnd sg13_hv_nmos w=640u l=0.6u ng=64

* low side, four stages: dn high drives gn high
* Each stage is skewed towards the edge that turns the NMOS on, because
* that edge sets how long sw stays below ground.
xp4 b1 dn pvin pvin sg13_hv_pmos w=12u l=0.5u ng=2
xn4 b1 dn pgnd pgnd sg13_hv_nmos w=24u l=0.6u ng=3
xp5 b2 b1 pvin pvin sg13_hv_pmos w=120u l=0.5u ng=12
xn5 b2 b1 pgnd pgnd sg13_hv_nmos w=40u l=0.6u ng=4
xp6 b3 b2 pvin pvin sg13_hv_pmos w=200u l=0.5u ng=20
xn6 b3 b2 pgnd pgnd sg13_hv_nmos w=400u l=0.6u ng=40
xp7 gn b3 pvin pvin sg13_hv_pmos w=750u l=0.5u ng=75

* Pull-down three times the pull-up. It must hold gn at pgnd against the
* Miller current of the power NMOS when sw moves, or the gate goes below
* ground while the NMOS conducts in reverse and sw undershoots further.
xn7 gn b3 pgnd pgnd sg13_hv_nmos w=2250u l=0.6u ng=225

xcw1 a1 pgnd cparasitic c=10f
xcw2 a2 pgnd cparasitic c=20f
xcw3 b1 pgnd cparasitic c=5f
xcw4 b2 pgnd cparasitic c=10f
xcw5 b3 pgnd cparasitic c=20f
.ends driver
