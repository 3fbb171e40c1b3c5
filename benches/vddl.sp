autia vddl: the receiver's supply current while the MCU's core supply is absent, rising or dropped
.include ../cells/autia_rx.sp
.include photodiode.inc
* The MCU drives en and auto from vddl, so they are at vddl (en) and at 0 V (auto) or wherever
* vddl is; with vddl absent an unpowered MCU output may float, so the first case holds en and
* auto at the nominal vddl while vddl itself is 0 V.

* ABSENT, EN AND AUTO LEFT HIGH
VDD1 vdd1 0 {vdd}
VIN1 inputs1 0 {vddl}
X1 vdd1 0 0 inputs1 inputs1 iin1 outp1 outn1 autia_rx
Ipd1 pd1 0 dc 40u
Xpd1 pd1 iin1 0 photodiode
Xload1 outp1 outn1 comparator_load

* ABSENT, EN AND AUTO LOW
VDD2 vdd2 0 {vdd}
X2 vdd2 0 0 0 0 iin2 outp2 outn2 autia_rx
Ipd2 pd2 0 dc 40u
Xpd2 pd2 iin2 0 photodiode
Xload2 outp2 outn2 comparator_load

* RISING AFTER VDD
* vddl ramps over 10 us from 1 us while en is held low by the MCU's reset
VDD3 vdd3 0 {vdd}
VDDL3 vddl3 0 pwl(0 0 1u 0 11u {vddl})
X3 vdd3 0 vddl3 0 0 iin3 outp3 outn3 autia_rx
Ipd3 pd3 0 dc 40u
Xpd3 pd3 iin3 0 photodiode
Xload3 outp3 outn3 comparator_load

* DROPPED WHILE ON
* en follows vddl, which falls at 1 us
VDD4 vdd4 0 {vdd}
VDDL4 vddl4 0 pwl(0 {vddl} 1u {vddl} 1.05u 0)
X4 vdd4 0 vddl4 vddl4 0 iin4 outp4 outn4 autia_rx
Ipd4 pd4 0 dc 40u
Xpd4 pd4 iin4 0 photodiode
Xload4 outp4 outn4 comparator_load

* the solver's start (see start_fixed.inc): each control's levels at t = 0 held while the
* transient's operating point is solved, released at the first time step, and first guesses of
* a plain operating point
.ic v(x1.xctrl.present)=0 v(x1.xctrl.sense)={vdd} v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.ic v(x1.xctrl.en_qb)={vdd} v(x1.xctrl.en_q)=0 v(x1.xctrl.off)={vdd} v(x1.on)=0 v(x1.onb)={vdd}
.ic v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0
.ic v(x2.xctrl.present)=0 v(x2.xctrl.sense)={vdd} v(x2.xctrl.hysteresis1)={vdd} v(x2.xctrl.hysteresis2)={vdd}
.ic v(x2.xctrl.en_qb)={vdd} v(x2.xctrl.en_q)=0 v(x2.xctrl.off)={vdd} v(x2.on)=0 v(x2.onb)={vdd}
.ic v(x2.xctrl.auto_qb)={vdd} v(x2.xctrl.auto_q)=0 v(x2.fixed)={vdd} v(x2.adapt)=0
.ic v(x3.xctrl.present)=0 v(x3.xctrl.sense)={vdd} v(x3.xctrl.hysteresis1)={vdd} v(x3.xctrl.hysteresis2)={vdd}
.ic v(x3.xctrl.en_qb)={vdd} v(x3.xctrl.en_q)=0 v(x3.xctrl.off)={vdd} v(x3.on)=0 v(x3.onb)={vdd}
.ic v(x3.xctrl.auto_qb)={vdd} v(x3.xctrl.auto_q)=0 v(x3.fixed)={vdd} v(x3.adapt)=0
.ic v(x4.xctrl.present)={vdd} v(x4.xctrl.sense)=0 v(x4.xctrl.hysteresis1)={vdd} v(x4.xctrl.hysteresis2)={vdd}
.ic v(x4.xctrl.en_qb)=0 v(x4.xctrl.en_q)={vdd} v(x4.xctrl.off)=0 v(x4.on)={vdd} v(x4.onb)=0
.ic v(x4.xctrl.auto_qb)={vdd} v(x4.xctrl.auto_q)=0 v(x4.fixed)={vdd} v(x4.adapt)=0
.nodeset v(x1.xctrl.present)=0 v(x1.xctrl.sense)={vdd} v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.nodeset v(x1.xctrl.en_qb)={vdd} v(x1.xctrl.en_q)=0 v(x1.xctrl.off)={vdd} v(x1.on)=0 v(x1.onb)={vdd}
.nodeset v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0
.nodeset v(x2.xctrl.present)=0 v(x2.xctrl.sense)={vdd} v(x2.xctrl.hysteresis1)={vdd} v(x2.xctrl.hysteresis2)={vdd}
.nodeset v(x2.xctrl.en_qb)={vdd} v(x2.xctrl.en_q)=0 v(x2.xctrl.off)={vdd} v(x2.on)=0 v(x2.onb)={vdd}
.nodeset v(x2.xctrl.auto_qb)={vdd} v(x2.xctrl.auto_q)=0 v(x2.fixed)={vdd} v(x2.adapt)=0
.nodeset v(x3.xctrl.present)=0 v(x3.xctrl.sense)={vdd} v(x3.xctrl.hysteresis1)={vdd} v(x3.xctrl.hysteresis2)={vdd}
.nodeset v(x3.xctrl.en_qb)={vdd} v(x3.xctrl.en_q)=0 v(x3.xctrl.off)={vdd} v(x3.on)=0 v(x3.onb)={vdd}
.nodeset v(x3.xctrl.auto_qb)={vdd} v(x3.xctrl.auto_q)=0 v(x3.fixed)={vdd} v(x3.adapt)=0
.nodeset v(x4.xctrl.present)={vdd} v(x4.xctrl.sense)=0 v(x4.xctrl.hysteresis1)={vdd} v(x4.xctrl.hysteresis2)={vdd}
.nodeset v(x4.xctrl.en_qb)=0 v(x4.xctrl.en_q)={vdd} v(x4.xctrl.off)=0 v(x4.on)={vdd} v(x4.onb)=0
.nodeset v(x4.xctrl.auto_qb)={vdd} v(x4.xctrl.auto_q)=0 v(x4.fixed)={vdd} v(x4.adapt)=0

.control
save vdd1#branch vdd2#branch vdd3#branch vdd4#branch vddl3#branch vddl4#branch
tran 10n 12u 0 100n
let idd1 = -i(vdd1)
let idd2 = -i(vdd2)
let idd3 = -i(vdd3)
let idd4 = -i(vdd4)
let iddl3 = -i(vddl3)
let iddl4 = -i(vddl4)
write vddl.raw idd1 idd2 idd3 idd4 iddl3 iddl4
.endc
.end
