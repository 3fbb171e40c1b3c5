autia zin: input impedance without the photodiode
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl 0 iin outp outn autia_rx

* TEST CURRENT
* photocurrent sense: the source draws current out of iin, so zin = -v(iin)
Iin iin 0 dc 20u ac 1

Xload outp outn comparator_load

* the control's latches in the state that their inputs write, for the operating point only: the
* solver does not resolve the latches' weak nodes within its gmin steps
.ic v(x1.xctrl.en_q)={vdd} v(x1.xctrl.en_qb)=0 v(x1.xctrl.auto_q)=0 v(x1.xctrl.auto_qb)={vdd}

.control
save iin x1.xbias.nr vrep#branch
tran 1n 1u
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
op
let ibias = v(x1.xbias.nr) * (-i(vrep))
write op.raw ibias
ac dec 50 1Meg 10G
let zin = -v(iin)
write zin.raw zin
.endc
.end
