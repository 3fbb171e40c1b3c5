rc stand-in for the ac and noise benches
* BUILD: ngspice -b bench.sp in this folder; it writes the raw files beside it (bias, op, ac, noise)
* SIGNAL
Iin 0 outp DC 10u AC 1
Rp outp vcmref 1k
Cp outp vcmref 0.5p
Rn outn vcmref 1k
Vcm vcmref 0 1.5
* BIAS
Vb vb 0 1
Rb vb bsense 100k
Vsense bsense 0 0
.control
set num_threads=1
tran 5n 100n
let ibias = i(vsense)
let vcm = (v(outp) + v(outn)) / 2
let margin_cg = v(vb) - 0.7
let margin_dummy = v(vb) - 0.8
let margin_ref = v(vb) - 0.75
let vin = v(vb) - 0.1
let vout = v(outp) - v(outn)
write bias.raw ibias vcm margin_cg margin_dummy margin_ref vin vout
op
let ibias = i(vsense)
write op.raw ibias
ac dec 10 1e6 1e10
let vdiff = v(outp) - v(outn)
write ac.raw vdiff
noise v(outp, outn) Iin dec 10 1e6 1e10
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
