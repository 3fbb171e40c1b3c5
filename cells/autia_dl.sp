.subckt autia_dl vdd vss adapt outp outn ibd dref
* Junction areas: as/ad stay 0, so the kit's subcircuit computes them from w and ng.
* Every PMOS has its body on vdd, so that all of them share one n-well and the pair's own
* gate-to-well capacitance stays off its tail node, which would otherwise delay the loop's start.

* CONTROL
* adaptb for the pull-downs
XINVERTER_P adaptb adapt vdd vdd sg13_hv_pmos w=1u l=0.45u
XINVERTER_N adaptb adapt vss vss sg13_hv_nmos w=0.5u l=0.45u

* PRESET WINDOW
* window = adapt AND delay, delay being precharged to vdd while adapt is low and discharged by a
* weak copy from the NMOS diode, which carries nothing until ibd flows, so that the window always
* outlasts the bias's start-up. delay's steady state is vss, the way gmin stepping pulls it too;
* a node charged up by a copy of 0.2 uA lost to gmin, and the operating point at 200 uA failed.
XDELAY_PRESET delay adapt vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XDELAY_SOURCE delay ng vss vss sg13_hv_nmos w=1u l=6u
* Cdelay, an NMOS gate, inverted over the whole ramp; the wiring adds about 0.1 pF
XDELAY_CAP vss delay vss vss sg13_hv_nmos w=4u l=6u ng=4
* trips near mid-supply: a trip a PMOS threshold below vdd spread the window 1.8 times over the
* corners
XDELAY_INVERTER_P delayb delay vdd vdd sg13_hv_pmos w=1.5u l=2u
XDELAY_INVERTER_N delayb delay vss vss sg13_hv_nmos w=0.5u l=2u
* Once delayb has risen, delay is pulled the rest of the way to vss, where the inverter draws
* nothing. The hold is long, since a strong one snaps the edge faster than the simulator's
* timestep, and it is enabled by adapt, since with adapt low it would latch against the precharge.
XDELAY_HOLD delay delayb delay_hold vss sg13_hv_nmos w=0.5u l=4u
XDELAY_HOLD_ENABLE delay_hold adapt vss vss sg13_hv_nmos w=0.5u l=0.45u
* NOR of adaptb and delayb
XWINDOW_PA window_top adaptb vdd vdd sg13_hv_pmos w=1u l=0.45u
XWINDOW_PD window delayb window_top vdd sg13_hv_pmos w=1u l=0.45u
XWINDOW_NA window adaptb vss vss sg13_hv_nmos w=0.5u l=0.45u
XWINDOW_ND window delayb vss vss sg13_hv_nmos w=1u l=0.45u
* trips near 1 V, so that windowb closes the output switch only once window has opened the park
* and preset switches
XWINDOW_INVERTER_P windowb window vdd vdd sg13_hv_pmos w=0.5u l=2u
XWINDOW_INVERTER_N windowb window vss vss sg13_hv_nmos w=2u l=0.45u

* BIAS
* in the diode's drain, so that ibd draws nothing with adapt low and the switch's drop stays out
* of the mirror
XSWITCH ibd adapt ng vss sg13_hv_nmos w=2u l=0.45u
* 20 units of 1/2 um, 0.5 uA each at tt
XDIODE ng ng vss vss sg13_hv_nmos w=20u l=2u ng=20
* the floor's gate at vss with adapt low
XDIODE_OFF ng adaptb vss vss sg13_hv_nmos w=0.5u l=0.45u
* 4 units, 2 uA for the PMOS mirror
XFEED pg ng vss vss sg13_hv_nmos w=4u l=2u ng=4
* 4 PMOS units of 1/2 um, 0.55 uA each at tt
XPDIODE pg pg vdd vdd sg13_hv_pmos w=4u l=2u ng=4
* every PMOS source off with adapt low
XPDIODE_OFF pg adapt vdd vdd sg13_hv_pmos w=0.5u l=0.45u

* SENSE
* 21 kOhm a side: keeps the pair's 0.8 pF off the outputs and filters the data near 10 MHz
* (2 segments a side, interleaved, dummy bars at both ends). rppd, not rsil: 21 kOhm of rsil is
* 770 um2 a side, whose distributed capacitance took 9 MHz off the receiver's bandwidth at ss_hot,
* and 7 kOhm of it damped the chain's peaking and took more.
XSENSE_RESISTOR_P1 outp sense_p1 vss rppd w=0.5u l=20.6u b=0
XSENSE_RESISTOR_P2 sense_p1 sense_p vss rppd w=0.5u l=20.6u b=0
XSENSE_RESISTOR_N1 outn sense_n1 vss rppd w=0.5u l=20.6u b=0
XSENSE_RESISTOR_N2 sense_n1 sense_n vss rppd w=0.5u l=20.6u b=0
* 2 units, 1.1 uA at tt: gm_s 11 uS
XTAIL tail pg vdd vdd sg13_hv_pmos w=2u l=2u ng=2
* 400 um2 a side in weak inversion, 0.5 mV offset sigma with the loads; outp on the diode side,
* so that Vint and the sink rise while outp - outn is positive
* (two halves a side, ABBA)
XPAIR_P1 mirror sense_p tail vdd sg13_hv_pmos w=40u l=5u ng=4
XPAIR_P2 mirror sense_p tail vdd sg13_hv_pmos w=40u l=5u ng=4
XPAIR_N1 pair_out sense_n tail vdd sg13_hv_pmos w=40u l=5u ng=4
XPAIR_N2 pair_out sense_n tail vdd sg13_hv_pmos w=40u l=5u ng=4
* W/L 0.13 a side, 0.27 V overdrive: gm a quarter of the pair's, so that its mismatch counts little
* (two halves a side, ABBA)
XLOAD_D1 mirror mirror vss vss sg13_hv_nmos w=2u l=30u
XLOAD_D2 mirror mirror vss vss sg13_hv_nmos w=2u l=30u
XLOAD_O1 pair_out mirror vss vss sg13_hv_nmos w=2u l=30u
XLOAD_O2 pair_out mirror vss vss sg13_hv_nmos w=2u l=30u
* The pair's output reaches Cint outside the preset window only. During the window it is parked
* on the mirror's diode, so that the pair and its mirror settle at their operating point
* meanwhile and take nothing from the preset.
XOUTPUT_SWITCH pair_out windowb vint vss sg13_hv_nmos w=1u l=0.45u
XOUTPUT_PARK pair_out window mirror vss sg13_hv_nmos w=1u l=0.45u
* Cint, 6.1 pF: tau 2.3 to 3.6 us at a 12 uA mean over the corners; tall, so that it stands
* beside the spines
XCINT vint vss cap_cmim w=40u l=102.4u
* the wide sink's gate at vss with adapt low
XVINT_OFF vint adaptb vss vss sg13_hv_nmos w=0.5u l=1u

* SINK
* 13 diode units, 6.5 uA at tt; with the wide sink's 0.6 uA at its low clamp, 0.71 ibd in
* darkness, 6.1 to 8.8 uA over the bias's corners
XFLOOR dref ng vss vss sg13_hv_nmos w=13u l=2u ng=13
* W/L 70, 0.25 V overdrive at 200 uA; 2.5 um fingers, one of which is each clamp's copy
XWIDE dref vint wide_source vss sg13_hv_nmos w=70u l=1u ng=28
* 565 Ohm, under the copies too: halves the sink's gm at 200 uA, so that a 60 ns run moves the
* level by under 6 %
* (5 segments)
XWIDE_RESISTOR1 wide_source wide_resistor1 vss rsil w=4u l=64.21u b=0
XWIDE_RESISTOR2 wide_resistor1 wide_resistor2 vss rsil w=4u l=64.21u b=0
XWIDE_RESISTOR3 wide_resistor2 wide_resistor3 vss rsil w=4u l=64.21u b=0
XWIDE_RESISTOR4 wide_resistor3 wide_resistor4 vss rsil w=4u l=64.21u b=0
XWIDE_RESISTOR5 wide_resistor4 vss vss rsil w=4u l=64.21u b=0

* PRESET
* During the window a replica of 11 wide-sink fingers on the same source is diode-connected on
* Vint and fed 8 mirror units, so that the wide sink starts at 28/11 x 8 units (11.2 uA at tt) and
* the loop's total near 2 ibd, the fixed mode's reference. The ratio is set some 10 % low: the
* feed's drain sees more voltage than the mirror's diode, most at 3.6 V, the wide sink gains the
* replica's share of the source resistor's drop once the window closes, and ibd is highest at
* ff_cold.
* 4.4 uA, so that Cint reaches the preset within the window at ss_hot
XPRESET_SOURCE preset_feed pg vdd vdd sg13_hv_pmos w=8u l=2u ng=8
* on windowb, so that the feed stops only after the preset switch has opened; otherwise the
* replica would pull Vint down at the window's end
XPRESET_HEADER preset windowb preset_feed vdd sg13_hv_pmos w=1u l=0.45u
XPRESET_REPLICA preset vint wide_source vss sg13_hv_nmos w=27.5u l=1u ng=11
XPRESET_SWITCH preset window vint vss sg13_hv_nmos w=1u l=0.45u

* CLAMPS
* Each clamp compares a one-finger copy of the wide sink, on the same source, with a current from
* the PMOS mirror and moves the pair's tail current only once its copy crosses it, so that it
* draws nothing at an operating point.
* high: 1/28 of the sink against 19 units, the ceiling, 288 uA at tt and 247 uA at ss_hot; turns
* tail current into the mirror's diode, which pulls Vint down
XHIGH_REPLICA high vint wide_source vss sg13_hv_nmos w=2.5u l=1u
XHIGH_REFERENCE high pg vdd vdd sg13_hv_pmos w=19u l=2u ng=19
XHIGH_CLAMP mirror high tail vdd sg13_hv_pmos w=4u l=1u
* low: 1/14 of the sink against 48 nA, 0.6 uA of wide sink at tt; lifts Vint from its own supply
XLOW_REPLICA low vint wide_source vss sg13_hv_nmos w=5u l=1u ng=2
XLOW_REFERENCE low pg vdd vdd sg13_hv_pmos w=0.5u l=12u
XLOW_CLAMP lift low vint vss sg13_hv_nmos w=4u l=1u
* 4 units, 2.2 uA: brings Cint up to the low clamp within a microsecond of adapt rising
XLOW_SUPPLY lift pg vdd vdd sg13_hv_pmos w=4u l=2u ng=4
.ends autia_dl
