ota_fc input offset as a unity-gain follower at vref

* supplies
va avin 0 {vdd}
vr vsrc 0 {0.6 + 0}
rsrc vsrc vref 10k

* reference, with its other outputs in diode loads
xbias avin 0 ib ib_pwm ib_zcd ib_droop ib_saw bias_ok bias_beta
xdpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=16u l=2u ng=4
xdzcd ib_zcd ib_zcd avin avin sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avin avin sg13_hv_pmos w=16u l=2u ng=4
xdsaw ib_saw ib_saw avin avin sg13_hv_pmos w=16u l=2u ng=4
cok bias_ok 0 10f
.nodeset v(xbias.vp)={vdd - 1.15} v(xbias.vn)=0.91 v(xbias.st)=0

* follower with the compensator's load on its output
xd avin 0 vref avin out out ib ota_fc
r2 out n2 230k
c1 n2 0 13.8p
c2 out 0 0.18p
cpwm out 0 0.1p

.control
op
let offset_mv = (v(out) - v(vref))*1000
print offset_mv
.endc
.end
