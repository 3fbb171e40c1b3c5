autia wakeup: en toggled during PRBS7 at 250 Mb/s, 0 to 40 uA, fixed mode
.include ../cells/autia_rx.sp
.include photodiode.inc
.include prbs7_wakeup.inc
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
* en high at 0.1, 1.8 and 3.5 us for 1.3 us each, with 20 ns edges
Ven en 0 pwl(0 0 0.1u 0 0.12u {vddl} 1.4u {vddl} 1.42u 0 1.8u 0 1.82u {vddl} 3.1u {vddl}
+ 3.12u 0 3.5u 0 3.52u {vddl} 4.8u {vddl})
X1 vdd 0 vddl en 0 iin outp outn autia_rx
Xpd pd iin 0 photodiode
Xload outp outn comparator_load

* the solver's start (see start_fixed.inc): each control's levels at t = 0 held while the
* transient's operating point is solved, released at the first time step, and first guesses of
* a plain operating point
.ic v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.ic v(x1.xctrl.en_qb)={vdd} v(x1.xctrl.en_q)=0 v(x1.xctrl.off)={vdd} v(x1.on)=0 v(x1.onb)={vdd}
.ic v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0
.nodeset v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.nodeset v(x1.xctrl.en_qb)={vdd} v(x1.xctrl.en_q)=0 v(x1.xctrl.off)={vdd} v(x1.on)=0 v(x1.onb)={vdd}
.nodeset v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0

.control
save outp outn
tran 100p 4.8u
let vdiff = v(outp) - v(outn)
write wakeup.raw vdiff
.endc
.end
