.subckt autia_post vdd vss inp inn ibp outp outn
* Junction areas: as/ad left at 0 so the kit's subcircuit computes them from ng.

* BIAS
* W/L 1, L as tails
XDIODE ibp ibp diode_source vss sg13_hv_nmos w=4u l=4u ng=1
* 14.4 kOhm, 0.29 V drop
XDIODE_RESISTOR diode_source vss vss rsil w=0.5u l=52.875u b=19

* TAILS
* 23.5 x diode, 470 uA
XTAIL_P source_p ibp tail_p vss sg13_hv_nmos w=94u l=4u ng=10
XTAIL_N source_n ibp tail_n vss sg13_hv_nmos w=94u l=4u ng=10
* 637 Ohm, 0.3 V drop
XTAIL_RESISTOR_P tail_p vss vss rsil w=2u l=43.83u b=3
XTAIL_RESISTOR_N tail_n vss vss rsil w=2u l=43.83u b=3

* PAIR
* gm/Id 11, 156 um2 each
* Not minimum L: the kit's unscaled 3 nm length mismatch gives 2.4 mV sigma at 0.5 um.
XINPUT_P outn inp source_p vss sg13_hv_nmos w=240u l=0.65u ng=24
XINPUT_N outp inn source_n vss sg13_hv_nmos w=240u l=0.65u ng=24

* DEGENERATION
* 1.12 kOhm, gm*Rdeg/2 = 3.0
* gain Rl/((1+eta)*Rdeg/2+1/gm), eta 0.16
XDEGENERATION source_p source_n vss rsil w=1u l=39.475u b=3
* 396 fF, zero near 360 MHz
* A 16.5 um square already peaks 0.75 dB at ss_cold.
XBOOST source_p source_n cap_cmim w=16.25u l=16.25u

* LOADS
* 1.62 kOhm, 0.76 V drop
XLOAD_P vdd outp vss rsil w=1u l=28.315u b=7
XLOAD_N vdd outn vss rsil w=1u l=28.315u b=7

* WIRE LOAD
* estimated wire load
XWIRE_OUTP outp vss cparasitic c=5f
XWIRE_OUTN outn vss cparasitic c=5f
XWIRE_SOURCE_P source_p vss cparasitic c=3f
XWIRE_SOURCE_N source_n vss cparasitic c=3f
XWIRE_IBP ibp vss cparasitic c=2f
.ends autia_post
