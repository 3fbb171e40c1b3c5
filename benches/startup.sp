autia startup: supply ramps of 1 us and 100 us from zero, and a start from the dead state
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
XRrst rst rst_mid 0 rsil w=0.5u l=24.33u b=0
XRrst2 rst_mid 0 0 rsil w=0.5u l=24.33u b=0
Vrst rst 0 1
VDDL vddl 0 {vddl}

* FAST RAMP
Vfast vfast 0 pwl(0 0 1u {vdd})
X1 vfast 0 vddl vddl 0 iin1 outp1 outn1 autia_rx
Ipd1 pd1 0 dc 20u
Xpd1 pd1 iin1 0 photodiode
Xload1 outp1 outn1 comparator_load

* SLOW RAMP
Vslow vslow 0 pwl(0 0 100u {vdd})
X2 vslow 0 vddl vddl 0 iin2 outp2 outn2 autia_rx
Ipd2 pd2 0 dc 20u
Xpd2 pd2 iin2 0 photodiode
Xload2 outp2 outn2 comparator_load

* DEAD START
* The core's gates are held off by .ic during the operating point only (no uic), so the
* transient starts from zero core current at full supply, with no ramp to help the start-up.
Vdead vdead 0 dc {vdd}
X3 vdead 0 vddl vddl 0 iin3 outp3 outn3 autia_rx
Ipd3 pd3 0 dc 20u
Xpd3 pd3 iin3 0 photodiode
Xload3 outp3 outn3 comparator_load
.ic v(x3.xbias.ngate)=0 v(x3.xbias.pgate)={vdd}

* the solver's start (see start_fixed.inc): the dead start's control held at its levels while the
* transient's operating point is solved, released at the first time step, and first guesses of a
* plain operating point; the ramped receivers start from 0 V, where every node is at 0 V. Without
* the hold the solver lost the operating point and its transient fallback, which ramps the
* supplies, started the dead receiver's core.
.ic v(x3.xctrl.present)={vdd} v(x3.xctrl.sense)=0 v(x3.xctrl.hysteresis1)={vdd} v(x3.xctrl.hysteresis2)={vdd}
.ic v(x3.xctrl.en_qb)=0 v(x3.xctrl.en_q)={vdd} v(x3.xctrl.off)=0 v(x3.on)={vdd} v(x3.onb)=0
.ic v(x3.xctrl.auto_qb)={vdd} v(x3.xctrl.auto_q)=0 v(x3.fixed)={vdd} v(x3.adapt)=0
.nodeset v(x3.xctrl.present)={vdd} v(x3.xctrl.sense)=0 v(x3.xctrl.hysteresis1)={vdd} v(x3.xctrl.hysteresis2)={vdd}
.nodeset v(x3.xctrl.en_qb)=0 v(x3.xctrl.en_q)={vdd} v(x3.xctrl.off)=0 v(x3.on)={vdd} v(x3.onb)=0
.nodeset v(x3.xctrl.auto_qb)={vdd} v(x3.xctrl.auto_q)=0 v(x3.fixed)={vdd} v(x3.adapt)=0

.control
save vfast vslow vdead vrep#branch vrst#branch vfast#branch vslow#branch vdead#branch
save x1.xbias.nr x1.xbias.st_a x1.xbias.st_b x2.xbias.nr x2.xbias.st_a x2.xbias.st_b
save x3.xbias.nr x3.xbias.st_a x3.xbias.st_b
* The solver sets the step, up to 0.5 us: it takes about 25 ns through each start and long
* steps once settled. A fixed 10 ns step over the 130 us took nine times as long.
tran 10n 130u 0 0.5u
let ibias = v(x1.xbias.nr) * (-i(vrep))
let istart = (v(x1.xbias.st_a) - v(x1.xbias.st_b)) * (-i(vrst))
let isupply = -i(vfast)
let vdd = v(vfast)
write startup_fast.raw ibias istart isupply vdd
let ibias = v(x2.xbias.nr) * (-i(vrep))
let istart = (v(x2.xbias.st_a) - v(x2.xbias.st_b)) * (-i(vrst))
let isupply = -i(vslow)
let vdd = v(vslow)
write startup_slow.raw ibias istart isupply vdd
let ibias = v(x3.xbias.nr) * (-i(vrep))
let istart = (v(x3.xbias.st_a) - v(x3.xbias.st_b)) * (-i(vrst))
let isupply = -i(vdead)
let vdd = v(vdead)
write startup_dead.raw ibias istart isupply vdd
.endc
.end
