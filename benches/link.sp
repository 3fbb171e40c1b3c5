autia link: PRBS7 at 250 Mb/s, 0 to 40 uA, 100 ps edges
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
.include prbs7.inc
.param cpad=0
VDD vdd 0 {vdd}
X1 vdd 0 iin outp outn autia_rx

* PHOTODIODE
Xpd pd iin 0 photodiode cpad={cpad}
Xload outp outn comparator_load

.control
save outp outn x1.xbias.nr vrep#branch
tran 20p 1.56u 0 20p
let ibias = v(x1.xbias.nr) * (-i(vrep))
write bias.raw ibias
let vdiff = v(outp) - v(outn)
write link.raw vdiff
.endc
.end
