.subckt autia_post vdd vss inp inn ibp outp outn
* Junction areas: as/ad left at 0 so the kit's subcircuit computes them from ng.

* BIAS
* W/L 1, L as tails
XDIODE ibp ibp diode_source vss sg13_hv_nmos w=8u l=8u ng=1
* 20 kOhm, 0.4 V drop
XDIODE_RESISTOR diode_source vss vss rsil w=0.5u l=113.508u b=12

* TAILS
* 27.5 x diode, 550 uA
* long L for current matching
XTAIL_P source_p ibp tail_p vss sg13_hv_nmos w=220u l=8u ng=22
XTAIL_N source_n ibp tail_n vss sg13_hv_nmos w=220u l=8u ng=22
* 727 Ohm, 0.4 V drop
* 4 um wide for matching
XTAIL_RESISTOR_P tail_p vss vss rsil w=4u l=100.706u b=3
XTAIL_RESISTOR_N tail_n vss vss rsil w=4u l=100.706u b=3

* PAIR
* six 40/0.8 um units a side, 192 um2, gm/Id 9.6, interdigitated ABAB
* The kit draws its 3 nm length error once an instance, whatever the width, so the pair is drawn
* as separate units as it will be laid out and the length part averages down. A longer L costs
* more vos bandwidth than it saves (L of 1.2 um: 189 MHz at ss_hot).
XINPUT_P1 drain_n inp source_p vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_P2 drain_n inp source_p vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_P3 drain_n inp source_p vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_P4 drain_n inp source_p vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_P5 drain_n inp source_p vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_P6 drain_n inp source_p vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_N1 drain_p inn source_n vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_N2 drain_p inn source_n vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_N3 drain_p inn source_n vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_N4 drain_p inn source_n vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_N5 drain_p inn source_n vss sg13_hv_nmos w=40u l=0.8u ng=4
XINPUT_N6 drain_p inn source_n vss sg13_hv_nmos w=40u l=0.8u ng=4

* CASCODES
* Gates on vdd: vos sits Rd x 0.2 mA (0.32 V) below vdd, which leaves the pair at least 0.15 V above saturation at every corner.
* Miller off vos, drains off outputs
XCASCODE_P outn vdd drain_n vss sg13_hv_nmos w=160u l=0.45u ng=16
XCASCODE_N outp vdd drain_p vss sg13_hv_nmos w=160u l=0.45u ng=16

* DEGENERATION
* 979 Ohm, gm*Rdeg/2 = 2.6
* gain 1.14 with the loads, which leaves Zt 0.3 dB over its limit at ff_cold; more gain only adds offset
XDEGENERATION source_p source_n vss rsil w=1u l=70u b=1
* 908 fF, zero near 185 MHz
* Its lift makes up for the vos pole (Rd x 360 fF); a larger square buys little bandwidth and peaks the chain past 1 dB at ss_hot.
XBOOST source_p source_n cap_cmim w=24.6u l=24.6u

* LOADS
* 892 Ohm, 0.49 V drop
* 3 um wide: 0.03 % mismatch; wider loads cost more bandwidth than they save (4.5 um: 0.1 mV for 19 MHz at ss_hot)
XLOAD_P vdd outp vss rsil w=3u l=93.309u b=3
XLOAD_N vdd outn vss rsil w=3u l=93.309u b=3

* WIRE LOAD
* estimated wire load
XWIRE_OUTP outp vss cparasitic c=5f
XWIRE_OUTN outn vss cparasitic c=5f
XWIRE_SOURCE_P source_p vss cparasitic c=3f
XWIRE_SOURCE_N source_n vss cparasitic c=3f
XWIRE_DRAIN_P drain_p vss cparasitic c=3f
XWIRE_DRAIN_N drain_n vss cparasitic c=3f
XWIRE_IBP ibp vss cparasitic c=2f
.ends autia_post
