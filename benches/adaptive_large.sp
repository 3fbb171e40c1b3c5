autia adaptive_large: PRBS7 at 250 Mb/s in adaptive mode, from the loop's operating point at the mean
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
.include prbs7_adaptive_large.inc
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl vddl iin outp outn autia_rx
Xpd pd iin 0 photodiode
Xload outp outn comparator_load

* the solver's start: the control's levels held for the operating point, then released
.include start_adaptive.inc

.control
save outp outn x1.xbias.nr vrep#branch
tran 100p 1.23u
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
let vdiff = v(outp) - v(outn)
write link.raw vdiff
.endc
.end
