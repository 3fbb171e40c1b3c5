* The start of the solver in adaptive mode (en and auto high, vddl present), for the receiver X1:
* as start_fixed.inc, with auto's levels and the decision-level loop's preset window, closed in
* the steady state (delay at vss), held while the transient's operating point is solved (.ic,
* released at the first time step) and given as first guesses to a plain operating point.
.ic v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.ic v(x1.xctrl.en_qb)=0 v(x1.xctrl.en_q)={vdd} v(x1.xctrl.off)=0 v(x1.on)={vdd} v(x1.onb)=0
.ic v(x1.xctrl.auto_qb)=0 v(x1.xctrl.auto_q)={vdd} v(x1.fixed)=0 v(x1.adapt)={vdd}
.ic v(x1.xdl.adaptb)=0 v(x1.xdl.delay)=0 v(x1.xdl.delayb)={vdd} v(x1.xdl.window)=0 v(x1.xdl.windowb)={vdd}
.nodeset v(x1.xctrl.present)={vdd} v(x1.xctrl.sense)=0 v(x1.xctrl.hysteresis1)={vdd} v(x1.xctrl.hysteresis2)={vdd}
.nodeset v(x1.xctrl.en_qb)=0 v(x1.xctrl.en_q)={vdd} v(x1.xctrl.off)=0 v(x1.on)={vdd} v(x1.onb)=0
.nodeset v(x1.xctrl.auto_qb)=0 v(x1.xctrl.auto_q)={vdd} v(x1.fixed)=0 v(x1.adapt)={vdd}
.nodeset v(x1.xdl.adaptb)=0 v(x1.xdl.delay)=0 v(x1.xdl.delayb)={vdd} v(x1.xdl.window)=0 v(x1.xdl.windowb)={vdd}
