.subckt autia_rx vdd vss iin outp outn
Xbias vdd vss ibc ibp ibf autia_bias
Xcore vdd vss iin dref ibc vos vor autia_core
* vor drives the non-inverting input, so outp - outn > 0 for a one
Xpost vdd vss vor vos ibp pop pon autia_post
Xsf vdd vss pop pon ibf outp outn autia_sf

* ESTIMATED WIRE LOADS
XCw1 vos vss cparasitic c=15f
XCw2 vor vss cparasitic c=15f
XCw3 pop vss cparasitic c=10f
XCw4 pon vss cparasitic c=10f
XCw5 outp vss cparasitic c=10f
XCw6 outn vss cparasitic c=10f
XCw7 ibc vss cparasitic c=20f
XCw8 ibp vss cparasitic c=20f
XCw9 ibf vss cparasitic c=20f
XCw10 iin vss cparasitic c=15f
.ends autia_rx
