autia core_zin: input impedance of the core alone, fed by the bias cell
.include ../cells/autia_bias.sp
.include ../cells/autia_post.sp
.include ../cells/autia_sf.sp
.include bias_probe.inc
.include photodiode.inc
VDD vdd 0 {vdd}
Xbias vdd 0 vdd 0 ibc ibp ibf vdd autia_bias
Xcore vdd 0 0 vdd 0 iin dref ibc vos vor autia_core

* LOADS
* the core drives the receiver's own post-amplifier and followers
Xpost vdd 0 vor vos ibp pop pon autia_post
Xsf vdd 0 vdd 0 pop pon ibf outp outn autia_sf
Xload outp outn comparator_load

* TEST CURRENT
* photocurrent sense: the source draws current out of iin, so zin = -v(iin)
Iin iin 0 dc 20u ac 1
Idum dref 0 dc 0

.control
save iin xbias.nr vrep#branch
tran 1n 1u
let ibias = v(xbias.nr) * (-i(vrep))
write bias.raw ibias
op
let ibias = v(xbias.nr) * (-i(vrep))
write op.raw ibias
ac dec 50 1Meg 10G
let zin = -v(iin)
write zin.raw zin
.endc
.end
