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

* the vddl detector's nodes, as a first guess of the operating point only: the solver then
* finds the detector's own levels, which its hysteresis and the leakage-held inner nodes of
* its hysteresis branch otherwise keep it from finding in some mismatch samples
.nodeset v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}

.control
save outp outn
tran 100p 3u
let vdiff = v(outp) - v(outn)
write wakeup.raw vdiff
.endc
.end
