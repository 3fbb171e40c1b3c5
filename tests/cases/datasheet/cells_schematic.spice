* The cells of bench BENCH
* autia_bias
.subckt autia_bias vdd vss ibc ibp ibf
.ends
* autia_core
.subckt autia_core vdd vss iin dref ibc vos vor
.ends
