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
* four 50/1.6 um units a side, 320 um2, gm/Id 7.5, gain 0.84, bulk on substrate
* Separate units average the kit's per-instance length error; the L of 1.6 um and its higher Vgs
* hold the ff_cold output under 2 V. A wider or longer follower loads the post-amplifier's outputs
* more than it saves (L of 2 um: 267 MHz at ss_hot against 300).
XFOLLOWER_P1 vdd inp outp vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_P2 vdd inp outp vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_P3 vdd inp outp vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_P4 vdd inp outp vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_N1 vdd inn outn vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_N2 vdd inn outn vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_N3 vdd inn outn vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_N4 vdd inn outn vss sg13_hv_nmos w=50u l=1.6u ng=5

* WIRE LOAD
* estimated wire load
XWIRE_OUTP outp vss cparasitic c=5f
XWIRE_OUTN outn vss cparasitic c=5f
XWIRE_IBF ibf vss cparasitic c=2f
.ends autia_sf
