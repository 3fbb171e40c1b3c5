* The start of the solver in fixed mode (en high, auto low, vddl present), for the receiver X1.
* The control's logic nodes are held at their levels while the transient's operating point is
* solved (.ic, released at the first time step, where the control's own levels are the same), and
* given as first guesses to a plain operating point (.nodeset). Without the hold, ngspice lost the
* operating point of the whole receiver in about one mismatch sample in two at ff_cold: its gmin
* and source stepping ran the detector's nodes, behind 0.2 to 20 uA loads and a chain of gains,
* out to tens of volts and to NaN. With an ideal control the same samples converge in the first
* Newton run, and with the hold the offset reads the plain operating point's value to 0.1 uV.
.ic v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.ic v(x1.xctrl.en_qb)=0 v(x1.xctrl.en_q)={vdd} v(x1.xctrl.off)=0 v(x1.on)={vdd} v(x1.onb)=0
.ic v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0
.nodeset v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.nodeset v(x1.xctrl.en_qb)=0 v(x1.xctrl.en_q)={vdd} v(x1.xctrl.off)=0 v(x1.on)={vdd} v(x1.onb)=0
.nodeset v(x1.xctrl.auto_qb)={vdd} v(x1.xctrl.auto_q)=0 v(x1.fixed)={vdd} v(x1.adapt)=0
