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

* the solver's start: the control's levels held for the operating point, then released
.include start_fixed.inc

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
