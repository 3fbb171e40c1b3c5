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

* the vddl detector's nodes, as a first guess of the operating point only: the solver then
* finds the detector's own levels, which its hysteresis and the leakage-held inner nodes of
* its hysteresis branch otherwise keep it from finding in some mismatch samples
.nodeset v(xf.xctrl.present)={vdd} v(xf.xctrl.sense)=0 v(xf.xctrl.hysteresis1)={vdd} v(xf.xctrl.hysteresis2)={vdd}
.nodeset v(xa.xctrl.present)={vdd} v(xa.xctrl.sense)=0 v(xa.xctrl.hysteresis1)={vdd} v(xa.xctrl.hysteresis2)={vdd}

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
