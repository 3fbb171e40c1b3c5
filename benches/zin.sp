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

* the vddl detector's nodes, as a first guess of the operating point only: the solver then
* finds the detector's own levels, which its hysteresis and the leakage-held inner nodes of
* its hysteresis branch otherwise keep it from finding in some mismatch samples
.nodeset v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}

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
