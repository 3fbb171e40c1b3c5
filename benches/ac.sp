autia ac: transimpedance, bandwidth and output common mode
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include photodiode.inc
.include sink_probe.inc
.param cpad=0
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
X1 vdd 0 vddl vddl 0 iin outp outn autia_rx

* PHOTODIODE
Ipd pd 0 dc 20u ac 1
Xpd pd iin 0 photodiode cpad={cpad}

* COMPARATOR INPUTS
Xload outp outn comparator_load

* the solver's start: the control's levels held for the operating point, then released
.include start_fixed.inc

.control
save outp outn x1.xbias.nr vrep#branch iin x1.xcore.din ncg nref
save @n.xmcg.nsg13_hv_nmos[vdss] @n.xmref.nsg13_hv_nmos[vdss]
tran 10n 1u
let ibias = v(x1.xbias.nr) * (-i(vrep))
let vcm = (v(outp) + v(outn)) / 2
let margin_cg = v(iin) - v(ncg) - @n.xmcg.nsg13_hv_nmos[vdss]
let margin_dummy = v(x1.xcore.din) - v(ncg) - @n.xmcg.nsg13_hv_nmos[vdss]
let margin_ref = v(x1.xcore.din) - v(nref) - @n.xmref.nsg13_hv_nmos[vdss]
let vin = v(iin)
let vout = v(outp) - v(outn)
write bias.raw ibias vcm margin_cg margin_dummy margin_ref vin vout
op
let ibias = v(x1.xbias.nr) * (-i(vrep))
write op.raw ibias
ac dec 50 1Meg 10G
let vdiff = v(outp) - v(outn)
write ac.raw vdiff
.endc
.end
