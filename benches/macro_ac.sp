autia macro_ac: transimpedance and bandwidth of the macro extracted flat
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl 0 iin outp outn autia_rx

* PHOTODIODE
Ipd pd 0 dc 20u ac 1
Xpd pd iin 0 photodiode

* COMPARATOR INPUTS
Xload outp outn comparator_load

* The flat extraction names the blocks' inner nets xbias_nr and so on.

.control
save outp outn x1.xbias_nr vrep#branch
tran 1n 1u
let ibias = v(x1.xbias_nr) * (-i(vrep))
let vcm = (v(outp) + v(outn)) / 2
write bias.raw ibias vcm
op
let ibias = v(x1.xbias_nr) * (-i(vrep))
write op.raw ibias
ac dec 50 1Meg 10G
let vdiff = v(outp) - v(outn)
write ac.raw vdiff
.endc
.end
