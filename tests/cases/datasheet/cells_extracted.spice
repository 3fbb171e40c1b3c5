* The cells of bench BENCH
* autia_core, extracted by Magic
.subckt autia_core vdd vss iin dref ibc vos vor
C0 iin vss 1f
.ends
* autia_bias
.subckt autia_bias vdd vss ibc ibp ibf
.ends
