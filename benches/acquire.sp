autia acquire: the adaptive level's settling from darkness to a DC photocurrent
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
.param light=20u
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl vddl iin outp outn autia_rx
Ipd pd 0 pwl(0 0 0.1u 0 0.11u {light})
Xpd pd iin 0 photodiode
Xload outp outn comparator_load

* the solver's start: the control's levels held for the operating point, then released
.include start_adaptive.inc

.control
save outp outn x1.xbias.nr vrep#branch
tran 10n 25u 0 50n
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
let vdiff = v(outp) - v(outn)
write acquire.raw vdiff
.endc
.end
