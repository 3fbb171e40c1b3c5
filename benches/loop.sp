autia loop: booster loop peaking and step response of both halves
.include ../cells/autia_bias.sp
.include ../cells/autia_core.sp
.include ../cells/autia_post.sp
.include ../cells/autia_sf.sp
.include bias_probe.inc
.include photodiode.inc
.param cpad=0
.param acsig=1 acdum=0
VDD vdd 0 {vdd}

* RECEIVER WITH THE DUMMY'S CAP NODE REACHABLE
Xbias vdd 0 vdd 0 ibc ibp ibf vdd autia_bias
Xcore vdd 0 0 vdd 0 iin dref ibc vos vor autia_core
Xpost vdd 0 vor vos ibp pop pon autia_post
Xsf vdd 0 vdd 0 pop pon ibf outp outn autia_sf
Xload outp outn comparator_load

* INJECTION
Ipd pd 0 dc 20u ac {acsig} pulse(20u 22u 100n 100p 100p 1 2)
Xpd pd iin padn photodiode cpad={cpad}
* the pad's current leaves the RGC's input current, so it is measured apart
Vpad padn 0 0
Idum dref 0 dc 0 ac {acdum} pulse(0 2u 100n 100p 100p 1 2)

.control
save pd iin dref xcore.din xbias.nr vrep#branch vpad#branch
tran 0.05n 300n
let ibias = v(xbias.nr) * (-i(vrep))
write bias.raw ibias
let iloop = (v(pd) - v(iin)) / 50 - i(vpad)
write loop_tr_sig.raw iloop
let iloop = v(dref) - v(xcore.din)
write loop_tr_dum.raw iloop
op
let ibias = v(xbias.nr) * (-i(vrep))
write op.raw ibias
ac dec 50 1Meg 10G
let iloop = (v(pd) - v(iin)) / 50 - i(vpad)
write loop_ac_sig.raw iloop
alterparam acsig=0
alterparam acdum=1
reset
ac dec 50 1Meg 10G
let iloop = v(dref) - v(xcore.din)
write loop_ac_dum.raw iloop
.endc
.end
