autia light_back: a dark fibre in adaptive mode, then PRBS7 at 0 to 40 uA from 300 ns
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
.include prbs7_light_back.inc
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl vddl iin outp outn autia_rx
Xpd pd iin 0 photodiode
Xload outp outn comparator_load

* the solver's start: the control's levels held for the operating point, then released
.include start_adaptive.inc

.control
save outp outn x1.xbias.nr vrep#branch
* The operating point is the loop's state after any length of darkness, with the integrator at
* its lower clamp; the record starts from it.
tran 100p 1.85u
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
let vdiff = v(outp) - v(outn)
write light_back.raw vdiff
.endc
.end
