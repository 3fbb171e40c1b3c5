autia ac: transimpedance, bandwidth and output common mode
.include ../cells/autia_rx.sp
.include bias_probe.inc
.include sink_probe.inc
.param cpad=0
VDD vdd 0 {vdd}
X1 vdd 0 iin outp outn autia_rx

* PHOTODIODE
* cpad is the share of the 1.5 pF that sits on the pin itself, undamped by the 50 Ohm
Ipd pd 0 dc 20u ac 1
Cpd pd 0 {1.5p-cpad}
Rpd pd iin 50
Cpad iin 0 {cpad+1e-18}

* COMPARATOR INPUTS
Clp outp 0 200f
Cln outn 0 200f

.control
save outp outn x1.xbias.nr vrep#branch iin x1.xcore.din ncg nref
save @n.xmcg.nsg13_hv_nmos[vdss] @n.xmref.nsg13_hv_nmos[vdss]
tran 1n 1u
let ibias = v(x1.xbias.nr) * (-i(vrep))
let vcm = (v(outp) + v(outn)) / 2
let margin_cg = v(iin) - v(ncg) - @n.xmcg.nsg13_hv_nmos[vdss]
let margin_dummy = v(x1.xcore.din) - v(ncg) - @n.xmcg.nsg13_hv_nmos[vdss]
let margin_ref = v(x1.xcore.din) - v(nref) - @n.xmref.nsg13_hv_nmos[vdss]
write bias.raw ibias vcm margin_cg margin_dummy margin_ref
op
let ibias = v(x1.xbias.nr) * (-i(vrep))
write op.raw ibias
ac dec 50 1Meg 10G
let vdiff = v(outp) - v(outn)
write ac.raw vdiff
.endc
.end
