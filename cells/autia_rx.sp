.subckt autia_rx vdd vss iin outp outn
Xbias vdd vss ibc ibp ibf autia_bias
Xcore vdd vss iin dref ibc vos vor autia_core
* vor drives the non-inverting input, so outp - outn > 0 for a one
Xpost vdd vss vor vos ibp pop pon autia_post
Xsf vdd vss pop pon ibf outp outn autia_sf

.ends autia_rx
