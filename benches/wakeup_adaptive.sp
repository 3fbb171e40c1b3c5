autia wakeup_adaptive: en rising during PRBS7 at 250 Mb/s, 0 to 40 uA, adaptive mode
.include ../cells/autia_rx.sp
.include photodiode.inc
.include prbs7_wakeup_adaptive.inc
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
Ven en 0 pwl(0 0 0.1u 0 0.12u {vddl})
X1 vdd 0 vddl en vddl iin outp outn autia_rx
Xpd pd iin 0 photodiode
Xload outp outn comparator_load

* the solver's start (see start_fixed.inc): each control's levels at t = 0 held while the
* transient's operating point is solved, released at the first time step, and first guesses of
* a plain operating point
.ic v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.ic v(x1.xctrl.en_qb)={vdd} v(x1.xctrl.en_q)=0 v(x1.xctrl.off)={vdd} v(x1.on)=0 v(x1.onb)={vdd}
.ic v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0
.ic v(x1.xdl.adaptb)={vdd} v(x1.xdl.delay)={vdd} v(x1.xdl.delayb)=0 v(x1.xdl.window)=0 v(x1.xdl.windowb)={vdd}
.nodeset v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.nodeset v(x1.xctrl.en_qb)={vdd} v(x1.xctrl.en_q)=0 v(x1.xctrl.off)={vdd} v(x1.on)=0 v(x1.onb)={vdd}
.nodeset v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0
.nodeset v(x1.xdl.adaptb)={vdd} v(x1.xdl.delay)={vdd} v(x1.xdl.delayb)=0 v(x1.xdl.window)=0 v(x1.xdl.windowb)={vdd}

.control
save outp outn
tran 100p 3u
let vdiff = v(outp) - v(outn)
write wakeup.raw vdiff
.endc
.end
