.subckt autia_sf vdd vss inp inn ibf outp outn
* Junction areas: as/ad left at 0 so the kit's subcircuit computes them from ng.

* BIAS
* W/L 1, L as sinks
XDIODE ibf ibf diode_source vss sg13_hv_nmos w=2u l=2u ng=1
* 9.6 kOhm, 0.19 V drop
XDIODE_RESISTOR diode_source vss vss rsil w=0.5u l=50.34u b=13

* SINKS
* 19.5 x diode, 390 uA
XSINK_P outp ibf sink_p vss sg13_hv_nmos w=39u l=2u ng=4
XSINK_N outn ibf sink_n vss sg13_hv_nmos w=39u l=2u ng=4
* 512 Ohm, 0.2 V drop
XSINK_RESISTOR_P sink_p vss vss rsil w=2u l=72.085u b=1
XSINK_RESISTOR_N sink_n vss vss rsil w=2u l=72.085u b=1

* FOLLOWERS
* gm/Id 10, 112 um2 each
* gain 0.84, bulk on substrate
* L is 0.7 um because a longer follower's higher Vgs takes the ss_hot output below 1 V.
XFOLLOWER_P vdd inp outp vss sg13_hv_nmos w=160u l=0.7u ng=16
XFOLLOWER_N vdd inn outn vss sg13_hv_nmos w=160u l=0.7u ng=16

* WIRE LOAD
* estimated wire load
XWIRE_OUTP outp vss cparasitic c=5f
XWIRE_OUTN outn vss cparasitic c=5f
XWIRE_IBF ibf vss cparasitic c=2f
.ends autia_sf
