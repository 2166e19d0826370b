Compensator from fb to vc and ota_fc alone, at the control voltage vcset, for the loop model
.param vcset=0.9

va avin 0 {vdd}
vr vref 0 {0.6 + 0}

* reference on its own supply
vb avb 0 {vdd}
xbias avb 0 ibc ibo ib_zcd ib_droop ib_saw bias_ok bias_beta
xddr ib_droop ib_droop avb avb sg13_hv_pmos w=16u l=2u ng=4
xdsaw ib_saw ib_saw avb avb sg13_hv_pmos w=16u l=2u ng=4
cok bias_ok 0 10f
vibc ib ibc 0
vibo ibota ibo 0

* compensator with ota_fc, fb driven from the source
* A 1e6 s servo sets fb so that vc sits at vcset in the operating point, and
* leaves the network open to the AC source at every frequency of interest.
xcomp avin 0 fb vref avin vc ib boost sum compensator
vfb fb fbs dc 0 ac 1
bservo fbs 0 v = 1.2 + v(vcs) - {vcset}
bcopy vcb 0 v = v(vc)
rservo vcb vcs 1meg
cservo vcs 0 1
* pwm_comp's input pair and the wire on vc
cvc vc 0 100f
* droop's current into the integrating capacitor, into boost and out of sum
idroop sum boost dc 0 ac 0

* ota_fc alone: open-loop gain with its output at vcset, and Gm with the output held
xota avin 0 inp avin inn out ibota ota_fc
vin inp vref dc 0 ac 0
eb outb 0 out 0 1
vshift outb outs {vcset - 0.6}
rf outs inn 1meg
cf inn 0 1
cl out 0 100f
va2 avin2 0 {vdd}
vib2 ibg ib_zcd 0
xgm avin2 0 inp2 avin2 vref outg ibg ota_fc
vin2 inp2 vref dc 0 ac 0
vhold outg 0 {vcset}

.control
save all
op
let fb_v = v(fb)
let inn_v = v(sum)
let vref_v = v(vref)
let vc_v = v(vc)
print fb_v inn_v vref_v vc_v

* compensator from fb to vc
ac dec 40 10 10meg
wrdata compensator_ac.txt v(vc)
destroy

* vc over a current into the integrating capacitor, fb held
alter vfb ac = 0
alter idroop ac = 1
ac dec 40 10 10meg
wrdata injection_ac.txt v(vc)
destroy
alter idroop ac = 0

* ota_fc open-loop gain and transconductance at 1 Hz
alter vfb ac = 0
alter vin ac = 1
alter vin2 ac = 1
ac lin 1 1 1
let ota_gain_db = db(mag(v(out)))
let ota_gm_us = mag(i(vhold))*1e6
let ota_rout_mohm = mag(v(out))/mag(i(vhold))/1e6
print ota_gain_db ota_gm_us ota_rout_mohm
destroy

* noise of the compensator, referred to fb
alter vin ac = 0
alter vin2 ac = 0
alter vfb ac = 1
noise v(vc) vfb dec 20 10 2meg 1
setplot noise1
wrdata compensator_noise.txt inoise_spectrum onoise_spectrum
setplot noise2
print all
.endc
.end
