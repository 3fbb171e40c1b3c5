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

* the control's latches in the state that their inputs write, for the operating point only: the
* solver does not resolve the latches' weak nodes within its gmin steps
.ic v(x1.xctrl.en_q)={vdd} v(x1.xctrl.en_qb)=0 v(x1.xctrl.auto_q)={vdd} v(x1.xctrl.auto_qb)=0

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
