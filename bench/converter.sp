* bodrail converter bench, filled in by scripts/converter.py

* supply, board wiring and input capacitors
vin vsrc 0 @VIN@
rsrc vsrc vbus 20m
cin vbus cinr 10u
rcin cinr cinl 5m
lcin cinl 0 0.5n
vipv vbus pvin 0
ravf vbus avf 4.7
cavf avf 0 1u
via avf avin 0

* grounds joined at the board
rpg pgnd 0 5m
rag agnd 0 1m

* reference and trim pins
vvr vrs 0 @VREF@
rvr vrs vref 1k
cvr vref 0 10p
vt0 s0 0 {vdd * @B0@}
rt0 s0 ftrim0 10k
vt1 s1 0 {vdd * @B1@}
rt1 s1 ftrim1 10k
vt2 s2 0 {vdd * @B2@}
rt2 s2 ftrim2 10k

xdut pvin avin pgnd agnd sw fb vref ftrim0 ftrim1 ftrim2 pgood bodrail
cpg pgood 0 5p

* output filter, sense trace and load
vil sw swl 0
lout swl lx 1u
rdcr lx vout 50m
cout vout co 2.2u
resr co 0 10m
rfb vout fb 0.2
vld vout ld 0
iload ld 0 pwl(@LOAD@)
rload ld 0 @RLOAD@

.ic @IC@
