.subckt autia_sf vdd vss on onb inp inn ibf outp outn
* Junction areas: as/ad left at 0 so the kit's subcircuit computes them from ng.
* Each long rsil bar is a chain of drawn segments. A segment's two contact heads add 4.5e-6/w Ohm
* each, so the segment lengths are shortened to keep every chain's total as the single bar had it.

* BIAS
* W/L 1, L as sinks
XDIODE ibf ibf diode_source vss sg13_hv_nmos w=4u l=4u ng=1
* 15 kOhm, 0.3 V drop
* (17 segments, dummy bars at both ends)
XDIODE_RESISTOR1 diode_source rdiode1 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR2 rdiode1 rdiode2 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR3 rdiode2 rdiode3 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR4 rdiode3 rdiode4 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR5 rdiode4 rdiode5 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR6 rdiode5 rdiode6 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR7 rdiode6 rdiode7 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR8 rdiode7 rdiode8 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR9 rdiode8 rdiode9 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR10 rdiode9 rdiode10 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR11 rdiode10 rdiode11 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR12 rdiode11 rdiode12 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR13 rdiode12 rdiode13 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR14 rdiode13 rdiode14 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR15 rdiode14 rdiode15 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR16 rdiode15 rdiode16 vss rsil w=0.5u l=64.21u b=0
XDIODE_RESISTOR17 rdiode16 vss vss rsil w=0.5u l=64.21u b=0

* SINKS
* 19 x diode, 380 uA
* (four 19/4 um units a side, ABBA with the other side's)
XSINK_P1 outp ibf sink_p vss sg13_hv_nmos w=19u l=4u ng=2
XSINK_P2 outp ibf sink_p vss sg13_hv_nmos w=19u l=4u ng=2
XSINK_P3 outp ibf sink_p vss sg13_hv_nmos w=19u l=4u ng=2
XSINK_P4 outp ibf sink_p vss sg13_hv_nmos w=19u l=4u ng=2
XSINK_N1 outn ibf sink_n vss sg13_hv_nmos w=19u l=4u ng=2
XSINK_N2 outn ibf sink_n vss sg13_hv_nmos w=19u l=4u ng=2
XSINK_N3 outn ibf sink_n vss sg13_hv_nmos w=19u l=4u ng=2
XSINK_N4 outn ibf sink_n vss sg13_hv_nmos w=19u l=4u ng=2
* 789 Ohm, 0.3 V drop
* 4 um wide for matching
* (7 segments, interleaved with the other side's)
XSINK_RESISTOR_P1 sink_p rsink_p1 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_P2 rsink_p1 rsink_p2 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_P3 rsink_p2 rsink_p3 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_P4 rsink_p3 rsink_p4 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_P5 rsink_p4 rsink_p5 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_P6 rsink_p5 rsink_p6 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_P7 rsink_p6 vss vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_N1 sink_n rsink_n1 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_N2 rsink_n1 rsink_n2 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_N3 rsink_n2 rsink_n3 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_N4 rsink_n3 rsink_n4 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_N5 rsink_n4 rsink_n5 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_N6 rsink_n5 rsink_n6 vss rsil w=4u l=63.48u b=0
XSINK_RESISTOR_N7 rsink_n6 vss vss rsil w=4u l=63.48u b=0

* FOLLOWERS
* four 50/1.6 um units a side, 320 um2, gm/Id 7.5, gain 0.84, bulk on substrate
* Separate units average the kit's per-instance length error; the L of 1.6 um and its higher Vgs
* hold the ff_cold output under 2 V. A wider or longer follower loads the post-amplifier's outputs
* more than it saves (L of 2 um: 267 MHz at ss_hot against 300).
XFOLLOWER_P1 drain_p inp outp vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_P2 drain_p inp outp vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_P3 drain_p inp outp vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_P4 drain_p inp outp vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_N1 drain_n inn outn vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_N2 drain_n inn outn vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_N3 drain_n inn outn vss sg13_hv_nmos w=50u l=1.6u ng=5
XFOLLOWER_N4 drain_n inn outn vss sg13_hv_nmos w=50u l=1.6u ng=5

* POWER-DOWN
* Each follower has its own drain header: with one shared header, the outn park, follower N
* conducting backwards and follower P would join the two parks through the common drain.
* W/L 178: about 70 Ohm at tt, 27 mV at 380 uA, where the followers have over 1 V to spare
XHEAD_P drain_p onb vdd vdd sg13_hv_pmos w=80u l=0.45u ng=8
XHEAD_N drain_n onb vdd vdd sg13_hv_pmos w=80u l=0.45u ng=8
* parks: outp at vss and outn at vdd reads as a zero; with the headers open they hold only leakage
XPARK_P outp onb vss vss sg13_hv_nmos w=3u l=0.45u
XPARK_N outn on vdd vdd sg13_hv_pmos w=3u l=0.45u
.ends autia_sf
