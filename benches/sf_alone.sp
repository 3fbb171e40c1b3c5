autia sf_alone: the followers alone, fed like the post-amplifier's outputs, into the comparator inputs
.include ../cells/autia_bias.sp
.include photodiode.inc
VDD vdd 0 {vdd}
Xbias vdd 0 vdd 0 ibc ibp ibf vdd autia_bias
Xsf vdd 0 vdd 0 inp inn ibf outp outn autia_sf

* OTHER BIAS OUTPUTS
* held near the core's and the post-amplifier's reference diodes
Vibc ibc 0 1.2
Vibp ibp 0 1.2

* SOURCE
* the post-amplifier's 892 Ohm rsil loads, at its output common mode 0.49 V below vdd
Vsp srcp 0 dc {vdd-0.49} ac 0.5
Vsn srcn 0 dc {vdd-0.49} ac 0.5 180
XRp srcp inp 0 rsil w=3u l=93.309u b=3
XRn srcn inn 0 rsil w=3u l=93.309u b=3

* COMPARATOR INPUTS
Xload outp outn comparator_load

.control
save outp outn vdd#branch
op
let idd_ma = -i(vdd) * 1e3
let vout_v = v(outp)
print idd_ma vout_v
ac dec 100 1Meg 20G
let gain_db = db(v(outp) - v(outn))
meas ac gain_low_db find gain_db at=1e6
meas ac gain_10mhz_db find gain_db at=10e6
let edge_db = gain_low_db - 3
meas ac bw_hz when gain_db=$&edge_db fall=1
let bw_mhz = bw_hz / 1e6
print gain_10mhz_db bw_mhz
.endc
.end
