autia power_adaptive: supply power in adaptive mode against fixed mode, 20 uA input
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
VDDF vddf 0 {vdd}
VDDLF vddlf 0 {vddl}
XF vddf 0 vddlf vddlf 0 iinf outpf outnf autia_rx
Ipdf pdf 0 dc 20u
Xpdf pdf iinf 0 photodiode
Xloadf outpf outnf comparator_load

VDDA vdda 0 {vdd}
VDDLA vddla 0 {vddl}
XA vdda 0 vddla vddla vddla iina outpa outna autia_rx
Ipda pda 0 dc 20u
Xpda pda iina 0 photodiode
Xloada outpa outna comparator_load

* the solver's start (see start_fixed.inc): each control's levels at t = 0 held while the
* transient's operating point is solved, released at the first time step, and first guesses of
* a plain operating point
.ic v(xf.xctrl.present)={vdd} v(xf.xctrl.sense)=0 v(xf.xctrl.hysteresis1)={vdd} v(xf.xctrl.hysteresis2)={vdd}
.ic v(xf.xctrl.en_qb)=0 v(xf.xctrl.en_q)={vdd} v(xf.xctrl.off)=0 v(xf.on)={vdd} v(xf.onb)=0
.ic v(xf.xctrl.auto_qb)={vdd} v(xf.xctrl.auto_q)=0 v(xf.fixed)={vdd} v(xf.adapt)=0
.ic v(xa.xctrl.present)={vdd} v(xa.xctrl.sense)=0 v(xa.xctrl.hysteresis1)={vdd} v(xa.xctrl.hysteresis2)={vdd}
.ic v(xa.xctrl.en_qb)=0 v(xa.xctrl.en_q)={vdd} v(xa.xctrl.off)=0 v(xa.on)={vdd} v(xa.onb)=0
.ic v(xa.xctrl.auto_qb)=0 v(xa.xctrl.auto_q)={vdd} v(xa.fixed)=0 v(xa.adapt)={vdd}
.ic v(xa.xdl.adaptb)=0 v(xa.xdl.delay)=0 v(xa.xdl.delayb)={vdd} v(xa.xdl.window)=0 v(xa.xdl.windowb)={vdd}
.nodeset v(xf.xctrl.present)={vdd} v(xf.xctrl.sense)=0 v(xf.xctrl.hysteresis1)={vdd} v(xf.xctrl.hysteresis2)={vdd}
.nodeset v(xf.xctrl.en_qb)=0 v(xf.xctrl.en_q)={vdd} v(xf.xctrl.off)=0 v(xf.on)={vdd} v(xf.onb)=0
.nodeset v(xf.xctrl.auto_qb)={vdd} v(xf.xctrl.auto_q)=0 v(xf.fixed)={vdd} v(xf.adapt)=0
.nodeset v(xa.xctrl.present)={vdd} v(xa.xctrl.sense)=0 v(xa.xctrl.hysteresis1)={vdd} v(xa.xctrl.hysteresis2)={vdd}
.nodeset v(xa.xctrl.en_qb)=0 v(xa.xctrl.en_q)={vdd} v(xa.xctrl.off)=0 v(xa.on)={vdd} v(xa.onb)=0
.nodeset v(xa.xctrl.auto_qb)=0 v(xa.xctrl.auto_q)={vdd} v(xa.fixed)=0 v(xa.adapt)={vdd}
.nodeset v(xa.xdl.adaptb)=0 v(xa.xdl.delay)=0 v(xa.xdl.delayb)={vdd} v(xa.xdl.window)=0 v(xa.xdl.windowb)={vdd}

.control
save xa.xbias.nr vrep#branch vddf vddlf vdda vddla vddf#branch vddlf#branch vdda#branch vddla#branch
tran 10n 2u 0 100n
let ibias = v(xa.xbias.nr) * (-i(vrep))
write bias.raw ibias
let pfixed = -i(vddf) * v(vddf) - i(vddlf) * v(vddlf)
let padaptive = -i(vdda) * v(vdda) - i(vddla) * v(vddla)
write power.raw pfixed padaptive
.endc
.end
