autia dl_alone: the adaptive decision-level loop alone, closed through a stand-in of the receiver
.include ../cells/autia_bias.sp
.include bias_probe.inc
.include photodiode.inc
.param on0=1 adapt0=0 t_adapt=1u base=0 step=0 t_step=1u width=1 vdin_set={vdin} rdin=90
VDD vdd 0 {vdd}
Xbias vdd 0 on onb ibc ibp ibf ibd autia_bias
Vibd ibd ibd_dl 0
Vdl vdd dl_supply 0
Xdl dl_supply 0 adapt outp outn ibd_dl dref autia_dl

* BIAS
* ibc and ibp held where their loads hold them, ibf into a copy of the followers' diode
Vibc ibc 0 1.2
Vibp ibp 0 1.2
Vibf ibf lf 0
XLF lf lf sf 0 sg13_hv_nmos w=4u l=4u
RLF sf 0 15k

* CONTROL
* on and onb stay at vdd and vss but in the case of en rising, where they switch with adapt
Von on 0 pwl(0 {vdd*on0} {t_adapt} {vdd*on0} {t_adapt+10n} {vdd})
Vonb onb 0 pwl(0 {vdd*(1-on0)} {t_adapt} {vdd*(1-on0)} {t_adapt+10n} 0)
Vadapt adapt 0 pwl(0 {vdd*adapt0} {t_adapt} {vdd*adapt0} {t_adapt+10n} {vdd})

* DUMMY INPUT
* din is held at its level at 20 uA, Rin and the photodiode copy's 50 Ohm in series
Vdin din 0 {vdin_set}
Rdin din dref {rdin}
Cdref dref 0 1.5p

* RECEIVER STAND-IN
* outp - outn = Zt (Ipd - Isink) about the corner's output common mode, 350 Ohm a side, with a
* pole at 300 MHz; Isink is the current the loop draws out of din
Ipd 0 error dc {base} ac 1 pwl(0 {base} {t_step} {base} {t_step+0.1n} {base+step}
+ {t_step+width} {base+step} {t_step+width+0.1n} {base})
Fsink error 0 Vdin -1
Rzt error 0 {zt}
Czt error 0 {1/(6.2832*zt*300e6)}
Vcm cm 0 {vcm}
Ep outp_source cm error 0 0.5
En outn_source cm error 0 -0.5
Rop outp_source outp 350
Ron outn_source outn 350
Xload outp outn comparator_load

* UNLOADED OUTPUTS
* the same stand-in without autia_dl, against which its loading of the outputs is read
Ep_ref outp_ref_source cm error 0 0.5
En_ref outn_ref_source cm error 0 -0.5
Rop_ref outp_ref_source outp_ref 350
Ron_ref outn_ref_source outn_ref 350
Xload_ref outp_ref outn_ref comparator_load

.control
save all xbias.nr xdl.vint xdl.window

* FIXED MODE
op
let ibias = v(xbias.nr) * (-i(vrep))
let isink = -i(vdin)
let idd = i(vdl) + i(vibd)
write fixed.raw ibias isink idd
ac dec 50 1Meg 1G
let vdiff = v(outp) - v(outn)
let vdiff_ref = v(outp_ref) - v(outn_ref)
write load.raw vdiff vdiff_ref

* ADAPTIVE MODE, DC
alterparam adapt0=1
reset
dc Ipd 0 400u 1u
let ibias = v(xbias.nr) * (-i(vrep))
let isink = -i(vdin)
let vint = v(xdl.vint)
let vdiff = v(outp) - v(outn)
let idd = i(vdl) + i(vibd)
let supply = v(vdd)
write sweep.raw ibias isink vint vdiff idd supply

* SINK HEADROOM
* dref set directly, at 200 uA, from above its lowest level down to where the loop gives out
alterparam base=200u
alterparam rdin=1e-3
reset
dc Vdin 0.9 0.1 -5m
let ibias = v(xbias.nr) * (-i(vrep))
let isink = -i(vdin)
write headroom.raw ibias isink

* TIME CONSTANT
* 1 uA on 12 uA, the slowest mean
alterparam rdin=90
alterparam base=12u
alterparam step=1u
reset
tran 5n 25u
let ibias = v(xbias.nr) * (-i(vrep))
let isink = -i(vdin)
let vdiff = v(outp) - v(outn)
write tau.raw ibias isink vdiff

* RUNS
* a 60 ns run of ones, PRBS15's longest, on the means of 0 to 24 and 0 to 400 uA
alterparam width=60n
alterparam step=12u
reset
tran 0.2n 1.5u
let ibias = v(xbias.nr) * (-i(vrep))
let isink = -i(vdin)
write run12.raw ibias isink
alterparam base=200u
alterparam step=200u
reset
tran 0.2n 1.5u
let ibias = v(xbias.nr) * (-i(vrep))
let isink = -i(vdin)
write run200.raw ibias isink

* WAKE-UP AND LIGHT AFTER DARKNESS
* adapt rising on a steady 20 uA mean, then light returning to a 12 uA mean
alterparam adapt0=0
alterparam base=20u
alterparam step=0
alterparam width=1
reset
tran 5n 30u
let ibias = v(xbias.nr) * (-i(vrep))
let isink = -i(vdin)
let vadapt = v(adapt)
let window = v(xdl.window) / v(vdd)
write wake.raw ibias isink vadapt window
write bias.raw ibias
alterparam adapt0=1
alterparam base=0
alterparam step=12u
reset
tran 5n 30u
let ibias = v(xbias.nr) * (-i(vrep))
let isink = -i(vdin)
write relight.raw ibias isink

* EN RISING
* on and adapt together on the steady 20 uA mean, as in the receiver woken with auto high
alterparam on0=0
alterparam adapt0=0
alterparam base=20u
alterparam step=0
reset
tran 5n 30u
let ibias = v(xbias.nr) * (-i(vrep))
let isink = -i(vdin)
let window = v(xdl.window) / v(vdd)
write en.raw ibias isink window
.endc
.end
