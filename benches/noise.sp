autia noise: input-referred noise current, 1 to 400 MHz
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl 0 iin outp outn autia_rx

Ipd pd 0 dc 20u ac 1
Xpd pd iin 0 photodiode
Xload outp outn comparator_load

* the solver's start: the control's levels held for the operating point, then released
.include start_fixed.inc

.control
save outp outn x1.xbias.nr vrep#branch
tran 1n 1u
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
op
let ibias = v(x1.xbias.nr) * (-i(vrep))
write op.raw ibias
ac dec 50 1Meg 1G
let vdiff = v(outp) - v(outn)
write ac.raw vdiff
* noise needs every node saved again
delete all
noise v(outp,outn) ipd dec 50 1Meg 1G
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
