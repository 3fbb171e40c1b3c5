autia powerdown: supply currents, the photodiode pin and the outputs with en low, dark and lit
.include ../cells/autia_rx.sp
.include photodiode.inc

* EN LOW, DARK AND LIT
* en and auto are low from the start, so the operating point is the power-down state.
VDD1 vdd1 0 {vdd}
VDDL1 vddl1 0 {vddl}
X1 vdd1 0 vddl1 0 0 iin1 outp1 outn1 autia_rx
Ipd1 pd1 0 dc 0
Xpd1 pd1 iin1 0 photodiode
Xload1 outp1 outn1 comparator_load

VDD2 vdd2 0 {vdd}
VDDL2 vddl2 0 {vddl}
X2 vdd2 0 vddl2 0 0 iin2 outp2 outn2 autia_rx
Ipd2 pd2 0 dc 40u
Xpd2 pd2 iin2 0 photodiode
Xload2 outp2 outn2 comparator_load

VDD3 vdd3 0 {vdd}
VDDL3 vddl3 0 {vddl}
X3 vdd3 0 vddl3 0 0 iin3 outp3 outn3 autia_rx
Ipd3 pd3 0 dc 400u
Xpd3 pd3 iin3 0 photodiode
Xload3 outp3 outn3 comparator_load

* ENTRY
* running with 40 uA of light until en falls at 0.5 us; its current is read 2 us later
VDD4 vdd4 0 {vdd}
VDDL4 vddl4 0 {vddl}
Ven4 en4 0 pwl(0 {vddl} 0.5u {vddl} 0.52u 0)
X4 vdd4 0 vddl4 en4 0 iin4 outp4 outn4 autia_rx
Ipd4 pd4 0 dc 40u
Xpd4 pd4 iin4 0 photodiode
Xload4 outp4 outn4 comparator_load

* the solver's start (see start_fixed.inc): each control's levels at t = 0 held while the
* transient's operating point is solved, released at the first time step, and first guesses of
* a plain operating point
.ic v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.ic v(x1.xctrl.en_qb)={vdd} v(x1.xctrl.en_q)=0 v(x1.xctrl.off)={vdd} v(x1.on)=0 v(x1.onb)={vdd}
.ic v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0
.ic v(x2.xctrl.present)={vdd} v(x2.xctrl.sense)=0 v(x2.xctrl.hysteresis1)={vdd} v(x2.xctrl.hysteresis2)={vdd}
.ic v(x2.xctrl.en_qb)={vdd} v(x2.xctrl.en_q)=0 v(x2.xctrl.off)={vdd} v(x2.on)=0 v(x2.onb)={vdd}
.ic v(x2.xctrl.auto_qb)={vdd} v(x2.xctrl.auto_q)=0 v(x2.fixed)={vdd} v(x2.adapt)=0
.ic v(x3.xctrl.present)={vdd} v(x3.xctrl.sense)=0 v(x3.xctrl.hysteresis1)={vdd} v(x3.xctrl.hysteresis2)={vdd}
.ic v(x3.xctrl.en_qb)={vdd} v(x3.xctrl.en_q)=0 v(x3.xctrl.off)={vdd} v(x3.on)=0 v(x3.onb)={vdd}
.ic v(x3.xctrl.auto_qb)={vdd} v(x3.xctrl.auto_q)=0 v(x3.fixed)={vdd} v(x3.adapt)=0
.ic v(x4.xctrl.present)={vdd} v(x4.xctrl.sense)=0 v(x4.xctrl.hysteresis1)={vdd} v(x4.xctrl.hysteresis2)={vdd}
.ic v(x4.xctrl.en_qb)=0 v(x4.xctrl.en_q)={vdd} v(x4.xctrl.off)=0 v(x4.on)={vdd} v(x4.onb)=0
.ic v(x4.xctrl.auto_qb)={vdd} v(x4.xctrl.auto_q)=0 v(x4.fixed)={vdd} v(x4.adapt)=0
.nodeset v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.nodeset v(x1.xctrl.en_qb)={vdd} v(x1.xctrl.en_q)=0 v(x1.xctrl.off)={vdd} v(x1.on)=0 v(x1.onb)={vdd}
.nodeset v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0
.nodeset v(x2.xctrl.present)={vdd} v(x2.xctrl.sense)=0 v(x2.xctrl.hysteresis1)={vdd} v(x2.xctrl.hysteresis2)={vdd}
.nodeset v(x2.xctrl.en_qb)={vdd} v(x2.xctrl.en_q)=0 v(x2.xctrl.off)={vdd} v(x2.on)=0 v(x2.onb)={vdd}
.nodeset v(x2.xctrl.auto_qb)={vdd} v(x2.xctrl.auto_q)=0 v(x2.fixed)={vdd} v(x2.adapt)=0
.nodeset v(x3.xctrl.present)={vdd} v(x3.xctrl.sense)=0 v(x3.xctrl.hysteresis1)={vdd} v(x3.xctrl.hysteresis2)={vdd}
.nodeset v(x3.xctrl.en_qb)={vdd} v(x3.xctrl.en_q)=0 v(x3.xctrl.off)={vdd} v(x3.on)=0 v(x3.onb)={vdd}
.nodeset v(x3.xctrl.auto_qb)={vdd} v(x3.xctrl.auto_q)=0 v(x3.fixed)={vdd} v(x3.adapt)=0
.nodeset v(x4.xctrl.present)={vdd} v(x4.xctrl.sense)=0 v(x4.xctrl.hysteresis1)={vdd} v(x4.xctrl.hysteresis2)={vdd}
.nodeset v(x4.xctrl.en_qb)=0 v(x4.xctrl.en_q)={vdd} v(x4.xctrl.off)=0 v(x4.on)={vdd} v(x4.onb)=0
.nodeset v(x4.xctrl.auto_qb)={vdd} v(x4.xctrl.auto_q)=0 v(x4.fixed)={vdd} v(x4.adapt)=0

.control
save vdd1#branch vdd2#branch vdd3#branch vdd4#branch vddl1#branch vddl2#branch vddl3#branch
+ vddl4#branch iin1 iin2 iin3 outp1 outn1 outp2 outn2 outp3 outn3
tran 10n 3.2u 0 50n
let idd1 = -i(vdd1)
let idd2 = -i(vdd2)
let idd3 = -i(vdd3)
let idd4 = -i(vdd4)
let iddl1 = -i(vddl1)
let iddl2 = -i(vddl2)
let iddl3 = -i(vddl3)
let iddl4 = -i(vddl4)
let vdiff1 = v(outp1) - v(outn1)
let vdiff2 = v(outp2) - v(outn2)
let vdiff3 = v(outp3) - v(outn3)
let pin1 = v(iin1)
let pin2 = v(iin2)
let pin3 = v(iin3)
write powerdown.raw idd1 idd2 idd3 idd4 iddl1 iddl2 iddl3 iddl4 vdiff1 vdiff2 vdiff3 pin1 pin2 pin3
.endc
.end
