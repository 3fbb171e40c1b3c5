autia post_alone: the post-amplifier alone, fed like the core's outputs, into the followers
.include ../cells/autia_bias.sp
.include ../cells/autia_sf.sp
.include photodiode.inc
VDD vdd 0 {vdd}
Xbias vdd 0 vdd 0 ibc ibp ibf vdd autia_bias
Xpost vdd 0 inp inn ibp pop pon autia_post
Xsf vdd 0 vdd 0 pop pon ibf outp outn autia_sf

* OTHER BIAS OUTPUT
* held near the core's reference diode
Vibc ibc 0 1.2

* SOURCE
* the core's 1.6 kOhm rsil loads as one straight bar each, at its output level 0.32 V below vdd
Vsp srcp 0 dc {vdd-0.32} ac 0.5
Vsn srcn 0 dc {vdd-0.32} ac 0.5 180
XRp srcp inp 0 rsil w=2u l=460.4u b=0
XRn srcn inn 0 rsil w=2u l=460.4u b=0

* COMPARATOR INPUTS
Xload outp outn comparator_load

.control
set num_threads=1
save inp inn pop pon
op
let pop_v = v(pop)
set post_vcm = "$&pop_v"
ac dec 50 1Meg 1G
let gain = mag(v(pop) - v(pon)) / mag(v(inp) - v(inn))
let gain_10mhz = -1
meas ac gain_10mhz find gain at=10e6
if gain_10mhz > 0
  let post_gain = gain_10mhz
  print post_gain
  echo "post_vcm_v = $post_vcm"
end
.endc
.end
