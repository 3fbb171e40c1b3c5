autia offset: differential output at 20 uA, mid-eye
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl 0 iin outp outn autia_rx

Ipd pd 0 dc 20u
Xpd pd iin 0 photodiode
Xload outp outn comparator_load

* the solver's start: the control's levels held for the operating point, then released
.include start_fixed.inc

.control
save outp outn x1.xbias.nr vrep#branch
tran 10n 1u
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
let vdiff = v(outp) - v(outn)
write offset.raw vdiff
.endc
.end
