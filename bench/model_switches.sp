On-resistance of the power switches, gates fully driven, 100 mA through each

vpv pvin 0 {vdd}

* PMOS on: both gates at pgnd
xpp pvin 0 0 0 swp power_stage
ip swp 0 0.1

* NMOS on: both gates at pvin
xpn pvin 0 pvin pvin swn power_stage
in 0 swn 0.1

.control
op
let ron_pmos_ohm = (v(pvin) - v(swp))/0.1
let ron_nmos_ohm = v(swn)/0.1
print ron_pmos_ohm ron_nmos_ohm
.endc
.end
