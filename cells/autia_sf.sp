.subckt autia_sf vdd vss inp inn ibf outp outn
* Junction areas: as/ad left at 0 so the kit's subcircuit computes them from ng.

* BIAS
* W/L 1, L as sinks
XDIODE ibf ibf diode_source vss sg13_hv_nmos w=4u l=4u ng=1
* 15 kOhm, 0.3 V drop
XDIODE_RESISTOR diode_source vss vss rsil w=0.5u l=110.636u b=9

* SINKS
* 19 x diode, 380 uA
XSINK_P outp ibf sink_p vss sg13_hv_nmos w=76u l=4u ng=8
XSINK_N outn ibf sink_n vss sg13_hv_nmos w=76u l=4u ng=8
* 789 Ohm, 0.3 V drop
* 4 um wide for matching
XSINK_RESISTOR_P sink_p vss vss rsil w=4u l=109.636u b=3
XSINK_RESISTOR_N sink_n vss vss rsil w=4u l=109.636u b=3

* FOLLOWERS
* gm/Id 7.5, 320 um2 each
* gain 0.84, bulk on substrate
* L is 1.6 um: the length mismatch falls to 0.3 mV a device and the higher Vgs holds the ff_cold output under 2 V; a wider follower loads the post's outputs more than it saves.
XFOLLOWER_P vdd inp outp vss sg13_hv_nmos w=200u l=1.6u ng=20
XFOLLOWER_N vdd inn outn vss sg13_hv_nmos w=200u l=1.6u ng=20

* WIRE LOAD
* estimated wire load
XWIRE_OUTP outp vss cparasitic c=5f
XWIRE_OUTN outn vss cparasitic c=5f
XWIRE_IBF ibf vss cparasitic c=2f
.ends autia_sf
