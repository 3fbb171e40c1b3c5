.subckt autia_post vdd vss inp inn ibp outp outn
* Junction areas: as/ad left at 0 so the kit's subcircuit computes them from ng.
* Every rsil is a chain of straight segments as drawn. Each segment's two contact heads add
* 4.5e-6/w Ohm apiece, so the segments are shortened until a chain's total is the bent bar's.

* BIAS
* W/L 1, L as tails
XDIODE ibp ibp diode_source vss sg13_hv_nmos w=8u l=8u ng=1
* 20 kOhm, 0.51 V drop at tt
* (31 segments)
XDIODE_RESISTOR1 diode_source diode_resistor1 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR2 diode_resistor1 diode_resistor2 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR3 diode_resistor2 diode_resistor3 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR4 diode_resistor3 diode_resistor4 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR5 diode_resistor4 diode_resistor5 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR6 diode_resistor5 diode_resistor6 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR7 diode_resistor6 diode_resistor7 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR8 diode_resistor7 diode_resistor8 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR9 diode_resistor8 diode_resistor9 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR10 diode_resistor9 diode_resistor10 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR11 diode_resistor10 diode_resistor11 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR12 diode_resistor11 diode_resistor12 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR13 diode_resistor12 diode_resistor13 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR14 diode_resistor13 diode_resistor14 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR15 diode_resistor14 diode_resistor15 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR16 diode_resistor15 diode_resistor16 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR17 diode_resistor16 diode_resistor17 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR18 diode_resistor17 diode_resistor18 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR19 diode_resistor18 diode_resistor19 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR20 diode_resistor19 diode_resistor20 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR21 diode_resistor20 diode_resistor21 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR22 diode_resistor21 diode_resistor22 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR23 diode_resistor22 diode_resistor23 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR24 diode_resistor23 diode_resistor24 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR25 diode_resistor24 diode_resistor25 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR26 diode_resistor25 diode_resistor26 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR27 diode_resistor26 diode_resistor27 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR28 diode_resistor27 diode_resistor28 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR29 diode_resistor28 diode_resistor29 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR30 diode_resistor29 diode_resistor30 vss rsil w=0.5u l=46.59u b=0
XDIODE_RESISTOR31 diode_resistor30 vss vss rsil w=0.5u l=46.59u b=0

* TAILS
* 27.5 x diode, 705 uA at tt, 1.2 mA at ss_cold and 465 uA at ss_hot
* long L for current matching
* (two halves a side, one a row, ABBA from the bottom)
XTAIL_P1 source_p ibp tail_p vss sg13_hv_nmos w=110u l=8u ng=11
XTAIL_P2 source_p ibp tail_p vss sg13_hv_nmos w=110u l=8u ng=11
XTAIL_N1 source_n ibp tail_n vss sg13_hv_nmos w=110u l=8u ng=11
XTAIL_N2 source_n ibp tail_n vss sg13_hv_nmos w=110u l=8u ng=11
* 727 Ohm, 0.51 V drop at tt
* 4 um wide for matching
* (9 segments a side, interleaved ABBA)
XTAIL_RESISTOR_P1 tail_p tail_resistor_p1 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_P2 tail_resistor_p1 tail_resistor_p2 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_P3 tail_resistor_p2 tail_resistor_p3 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_P4 tail_resistor_p3 tail_resistor_p4 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_P5 tail_resistor_p4 tail_resistor_p5 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_P6 tail_resistor_p5 tail_resistor_p6 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_P7 tail_resistor_p6 tail_resistor_p7 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_P8 tail_resistor_p7 tail_resistor_p8 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_P9 tail_resistor_p8 vss vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_N1 tail_n tail_resistor_n1 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_N2 tail_resistor_n1 tail_resistor_n2 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_N3 tail_resistor_n2 tail_resistor_n3 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_N4 tail_resistor_n3 tail_resistor_n4 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_N5 tail_resistor_n4 tail_resistor_n5 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_N6 tail_resistor_n5 tail_resistor_n6 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_N7 tail_resistor_n6 tail_resistor_n7 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_N8 tail_resistor_n7 tail_resistor_n8 vss rsil w=4u l=45.11u b=0
XTAIL_RESISTOR_N9 tail_resistor_n8 vss vss rsil w=4u l=45.11u b=0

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
* (two halves a side, ABBA)
XCASCODE_P1 outn vdd drain_n vss sg13_hv_nmos w=80u l=0.45u ng=8
XCASCODE_P2 outn vdd drain_n vss sg13_hv_nmos w=80u l=0.45u ng=8
XCASCODE_N1 outp vdd drain_p vss sg13_hv_nmos w=80u l=0.45u ng=8
XCASCODE_N2 outp vdd drain_p vss sg13_hv_nmos w=80u l=0.45u ng=8

* DEGENERATION
* 959 Ohm, gm*Rdeg/2 about 2.9 at tt
* gain 1.19 with the loads at tt, which leaves Zt 0.4 dB over its limit at ss_cold; more gain only adds offset at ff_hot
* (4 segments, mirrored about the middle)
XDEGENERATION1 source_p degeneration1 vss rsil w=1u l=33.6u b=0
XDEGENERATION2 degeneration1 degeneration2 vss rsil w=1u l=33.6u b=0
XDEGENERATION3 degeneration2 degeneration3 vss rsil w=1u l=33.6u b=0
XDEGENERATION4 degeneration3 source_n vss rsil w=1u l=33.6u b=0
* 818 fF, zero near 200 MHz
* Its lift makes up for the vos pole (Rd x 360 fF); 24.6 um peaked the chain by 1.2 dB at ss_hot. With
* the 959 Ohm degeneration 23.3 um peaks it by 0.71 dB there and holds the macro at 260 MHz.
XBOOST source_p source_n cap_cmim w=23.3u l=23.3u

* LOADS
* 892 Ohm, 0.63 V drop at tt
* 3 um wide: 0.03 % mismatch; wider loads cost more bandwidth than they save (4.5 um: 0.1 mV for 19 MHz at ss_hot)
* (9 segments a side, interleaved ABBA)
XLOAD_P1 vdd load_p1 vss rsil w=3u l=41.46u b=0
XLOAD_P2 load_p1 load_p2 vss rsil w=3u l=41.46u b=0
XLOAD_P3 load_p2 load_p3 vss rsil w=3u l=41.46u b=0
XLOAD_P4 load_p3 load_p4 vss rsil w=3u l=41.46u b=0
XLOAD_P5 load_p4 load_p5 vss rsil w=3u l=41.46u b=0
XLOAD_P6 load_p5 load_p6 vss rsil w=3u l=41.46u b=0
XLOAD_P7 load_p6 load_p7 vss rsil w=3u l=41.46u b=0
XLOAD_P8 load_p7 load_p8 vss rsil w=3u l=41.46u b=0
XLOAD_P9 load_p8 outp vss rsil w=3u l=41.46u b=0
XLOAD_N1 vdd load_n1 vss rsil w=3u l=41.46u b=0
XLOAD_N2 load_n1 load_n2 vss rsil w=3u l=41.46u b=0
XLOAD_N3 load_n2 load_n3 vss rsil w=3u l=41.46u b=0
XLOAD_N4 load_n3 load_n4 vss rsil w=3u l=41.46u b=0
XLOAD_N5 load_n4 load_n5 vss rsil w=3u l=41.46u b=0
XLOAD_N6 load_n5 load_n6 vss rsil w=3u l=41.46u b=0
XLOAD_N7 load_n6 load_n7 vss rsil w=3u l=41.46u b=0
XLOAD_N8 load_n7 load_n8 vss rsil w=3u l=41.46u b=0
XLOAD_N9 load_n8 outn vss rsil w=3u l=41.46u b=0
.ends autia_post
