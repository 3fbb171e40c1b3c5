autia thd: 100 uA peak-to-peak on 60 uA at 10 MHz
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl 0 iin outp outn autia_rx

* the model bench reruns this deck at a second amplitude
.param thd_dc=60u thd_amp=50u
Ipd pd 0 sin({thd_dc} {thd_amp} 10Meg)
Xpd pd iin 0 photodiode
Xload outp outn comparator_load

* the solver's start: the control's levels held for the operating point, then released
.include start_fixed.inc

.control
save outp outn x1.xbias.nr vrep#branch
tran 0.1n 700n 0 0.1n
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
let vdiff = v(outp) - v(outn)
write thd.raw vdiff
.endc
.end
