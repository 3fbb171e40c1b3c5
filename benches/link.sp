autia link: PRBS7 at 250 Mb/s, 0 to 40 uA, 100 ps edges
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
.include prbs7.inc
.param cpad=0
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl 0 iin outp outn autia_rx

* PHOTODIODE
Xpd pd iin 0 photodiode cpad={cpad}
Xload outp outn comparator_load

* the solver's start: the control's levels held for the operating point, then released
.include start_fixed.inc

.control
save outp outn x1.xbias.nr vrep#branch
* Breakpoints at the PWL corners hold the edges and the solver sets the step, up to tstep
* (100 ps). A fixed 20 ps step took four times as long for the same margin.
tran 100p 1.56u
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
let vdiff = v(outp) - v(outn)
write link.raw vdiff
.endc
.end
