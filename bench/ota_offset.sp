ota_fc input offset as a unity-gain follower at vref

* supplies
va avin 0 {vdd}
vr vsrc 0 {0.6 + 0}
rsrc vsrc vref 10k

* bias current, a bench source standing in for bias_beta
ii ib 0 10u

* follower with the compensator's load on its output
xd avin 0 vref out out ib ota_fc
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
