autia offset_adaptive: differential output at a DC input in adaptive mode
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
.param light=20u
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl vddl iin outp outn autia_rx
Ipd pd 0 dc {light}
Xpd pd iin 0 photodiode
Xload outp outn comparator_load

* the solver's start: the control's levels held for the operating point, then released
.include start_adaptive.inc

.control
save outp outn x1.xbias.nr vrep#branch
* a DC input: the operating point is the settled loop, and the transient confirms it
tran 20n 0.5u 0 100n
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
let vdiff = v(outp) - v(outn)
write offset.raw vdiff
.endc
.end
