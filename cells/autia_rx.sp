.subckt autia_rx vdd vss vddl en auto iin outp outn
Xctrl vdd vss vddl en auto on onb adapt fixed autia_ctrl
Xbias vdd vss on onb ibc ibp ibf ibd autia_bias
Xcore vdd vss onb fixed adapt iin dref ibc vos vor autia_core
* vor drives the non-inverting input, so outp - outn > 0 for a one
Xpost vdd vss vor vos ibp pop pon autia_post
Xsf vdd vss on onb pop pon ibf outp outn autia_sf
* the decision level's sense taps the outputs behind its own series resistors
Xdl vdd vss adapt outp outn ibd dref autia_dl
.ends autia_rx
