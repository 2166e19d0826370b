ota_fc open-loop gain, transconductance and output range

* supplies
va avin 0 {vdd}
vr vref 0 {0.6 + 0}

* reference on its own supply, so that i(va) is the amplifier's current alone
* ib_fc biases the amplifier and ib_pwm its copy, and the other outputs go into diode loads.
vb avb 0 {vdd}
xbias avb 0 ibs ib2 ib_zcd ib_droop ib_saw bias_ok bias_beta
xdzcd ib_zcd ib_zcd avb avb sg13_hv_pmos w=16u l=2u ng=4
xddr ib_droop ib_droop avb avb sg13_hv_pmos w=16u l=2u ng=4
xdsaw ib_saw ib_saw avb avb sg13_hv_pmos w=16u l=2u ng=4
cok bias_ok 0 10f
vib ib ibs 0
.nodeset v(xbias.vp)={vdd - 1.15} v(xbias.vn)=0.91 v(xbias.st)=0

* amplifier under test
* The output is buffered and fed back through a 1e6 s low-pass, so the bias
* point is closed at DC and the loop is open at every frequency of interest.
* vshift places the output at vref + vshift.
xd avin 0 inp avin inn out ib ota_fc
vin inp vref dc 0 ac 1
eb outb 0 out 0 1
vshift outb outs 0.15
rf outs inn 1meg
cf inn 0 1
cl out 0 1p

* copy with its output held, for the short-circuit transconductance
va2 avin2 0 {vdd}
xg avin2 0 inp2 avin2 vref out2 ib2 ota_fc
vin2 inp2 vref dc 0 ac 1
vhold out2 0 0.75

.control
save all
op
let ifc_ua = -i(va)*1e6
let ib_ua = i(vib)*1e6
let count = floor((v(avin) - 0.6 - 0.4 + 0.45)/0.025)
set count = "$&count"
print ifc_ua ib_ua

ac dec 20 1 1g
let gain = vdb(out)
let gain_db = gain[0]
meas ac ugf when vdb(out)=0
let ugf_mhz = ugf/1e6
let gm = mag(i(vhold))
let gm_us = gm[0]*1e6
let rout_mohm = 10^(gain_db/20)/gm[0]/1e6
print gain_db gm_us rout_mohm ugf_mhz

* output range where the gain stays at 60 dB or more
set shift = -0.45
set vmin = 10
set vmax = 0
repeat $count
  alter vshift dc = $shift
  ac lin 1 1 1
  let g1 = vdb(out)
  if g1 >= 60
    let level = 0.6 + $shift
    if level < $vmin
      set vmin = "$&level"
    end
    if level > $vmax
      set vmax = "$&level"
    end
  end
  let next = $shift + 0.025
  set shift = "$&next"
  destroy
end
let vout_min_v = $vmin
let vout_max_v = $vmax
print vout_min_v vout_max_v
.endc
.end
