autia swing: PRBS7 at 250 Mb/s in adaptive mode at any swing, from the loop's operating point at the mean
* The sweep outside CI (make adaptive-swing): the photocurrent is the swing times a 0 / 1 V
* pattern, 0 A for a 0 and {swing} for a 1, with the mean held before the first bit.
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
.include prbs7_swing.inc
.param swing=24u
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl vddl iin outp outn autia_rx
Gpd pd 0 data 0 {swing}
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
