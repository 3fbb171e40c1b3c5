.subckt autia_bias vdd vss on onb ibc ibp ibf ibd
* Junction areas: as/ad stay 0 so the kit subcircuit computes them from w and ng.
* Each rsil chain is a row of drawn segments. A segment's two contact heads add 4.5e-6/w Ohm
* each, so the segment lengths are shortened to keep every chain's total as the single bar had it.

* CORE
* unit device, weak inversion; 400 um2, because its Vth mismatch against n VT ln 8 (about 70 mV)
* is the reference current's error
XUNIT ngate ngate vss vss sg13_hv_nmos w=200u l=2u ng=20
* eight copies of the unit, drawn around it
XMULTIPLE1 right_bottom ngate nr vss sg13_hv_nmos w=200u l=2u ng=20
XMULTIPLE2 right_bottom ngate nr vss sg13_hv_nmos w=200u l=2u ng=20
XMULTIPLE3 right_bottom ngate nr vss sg13_hv_nmos w=200u l=2u ng=20
XMULTIPLE4 right_bottom ngate nr vss sg13_hv_nmos w=200u l=2u ng=20
XMULTIPLE5 right_bottom ngate nr vss sg13_hv_nmos w=200u l=2u ng=20
XMULTIPLE6 right_bottom ngate nr vss sg13_hv_nmos w=200u l=2u ng=20
XMULTIPLE7 right_bottom ngate nr vss sg13_hv_nmos w=200u l=2u ng=20
XMULTIPLE8 right_bottom ngate nr vss sg13_hv_nmos w=200u l=2u ng=20
* fixes drain against supply
XMULTIPLE_CASCODE pgate ncascode right_bottom vss sg13_hv_nmos w=20u l=1u ng=2
* about 6.2 kOhm: 20 segments, 875 squares
* Sets I = n VT ln(8) / R; the rsil tempco nearly cancels that of VT.
XCORE_RESISTOR1 nr nr_1 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR2 nr_1 nr_2 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR3 nr_2 nr_3 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR4 nr_3 nr_4 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR5 nr_4 nr_5 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR6 nr_5 nr_6 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR7 nr_6 nr_7 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR8 nr_7 nr_8 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR9 nr_8 nr_9 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR10 nr_9 nr_10 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR11 nr_10 nr_11 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR12 nr_11 nr_12 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR13 nr_12 nr_13 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR14 nr_13 nr_14 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR15 nr_14 nr_15 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR16 nr_15 nr_16 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR17 nr_16 nr_17 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR18 nr_17 nr_18 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR19 nr_18 nr_19 vss rsil w=1u l=43.76u b=0
XCORE_RESISTOR20 nr_19 vss vss rsil w=1u l=43.76u b=0
* L of 6 um for a low gm/Id: their Vth mismatch was the reference current's largest error
XLEFT_TOP left_top pgate vdd vdd sg13_hv_pmos w=20u l=6u ng=2
XLEFT_CASCODE ngate pcascode left_top vdd sg13_hv_pmos w=20u l=1u ng=2
XRIGHT_TOP right_top pgate vdd vdd sg13_hv_pmos w=20u l=6u ng=2
* wide-swing diode
XRIGHT_CASCODE pgate pcascode right_top vdd sg13_hv_pmos w=20u l=1u ng=2

* CASCODE BIAS
* 5 uA branch
XNCASCODE_SOURCE ncascode pgate vdd vdd sg13_hv_pmos w=10u l=6u
* narrow diode, 0.3 V on multiple
XNCASCODE_DIODE ncascode ncascode vss vss sg13_hv_nmos w=1u l=3u
XPCASCODE_SINK pcascode ncascode vss vss sg13_hv_nmos w=1u l=3u
* narrow diode, 0.35 V on tops
XPCASCODE_DIODE pcascode pcascode vdd vdd sg13_hv_pmos w=1.5u l=2u

* OUTPUTS
* twice the core PMOS, as two of its units; ibc 2.4 % more, so the offset is alike at ff, wcs,
* 105 C and at ff_hot, 3.6 V
XIBC_TOP1 ibc_top pgate vdd vdd sg13_hv_pmos w=20.48u l=6u ng=2
XIBC_TOP2 ibc_top pgate vdd vdd sg13_hv_pmos w=20.48u l=6u ng=2
XIBC_CASCODE1 ibc pcascode ibc_top vdd sg13_hv_pmos w=20.48u l=1u ng=2
XIBC_CASCODE2 ibc pcascode ibc_top vdd sg13_hv_pmos w=20.48u l=1u ng=2
* ibp from the threshold branch, two of its units
XIBP_TOP1 ibp_top threshold_mirror vdd vdd sg13_hv_pmos w=20u l=6u ng=2
XIBP_TOP2 ibp_top threshold_mirror vdd vdd sg13_hv_pmos w=20u l=6u ng=2
XIBP_CASCODE1 ibp pcascode ibp_top vdd sg13_hv_pmos w=20u l=1u ng=2
XIBP_CASCODE2 ibp pcascode ibp_top vdd sg13_hv_pmos w=20u l=1u ng=2
XIBF_TOP1 ibf_top pgate vdd vdd sg13_hv_pmos w=20u l=6u ng=2
XIBF_TOP2 ibf_top pgate vdd vdd sg13_hv_pmos w=20u l=6u ng=2
XIBF_CASCODE1 ibf pcascode ibf_top vdd sg13_hv_pmos w=20u l=1u ng=2
XIBF_CASCODE2 ibf pcascode ibf_top vdd sg13_hv_pmos w=20u l=1u ng=2
* ibd, one unit, 10 uA for the decision-level loop, which draws it in adaptive mode only
XIBD_TOP ibd_top pgate vdd vdd sg13_hv_pmos w=20u l=6u ng=2
XIBD_CASCODE ibd pcascode ibd_top vdd sg13_hv_pmos w=20u l=1u ng=2

* THRESHOLD BRANCH
* ibp is the Vgs of XTHRESHOLD over an rsil, so it falls with temperature and the post-amplifier's
* gm falls faster than rsil rises: the chain's gain then drifts less than Rd. The branch has no
* start-up of its own, because it runs from the core's mirror and stops with it.
* one output unit on pgate, about 10 uA into the threshold device
XTHRESHOLD_SOURCE_TOP threshold_top pgate vdd vdd sg13_hv_pmos w=20u l=6u ng=2
XTHRESHOLD_SOURCE_CASCODE threshold_drain pcascode threshold_top vdd sg13_hv_pmos w=20u l=1u ng=2
* weak inversion at 10 uA, 0.62 V at tt, falling about 1 mV/K
XTHRESHOLD threshold_drain threshold_gate vss vss sg13_hv_nmos w=80u l=2u ng=8
* carries the rsil current, so that the threshold device keeps the mirror's 10 uA alone
XTHRESHOLD_FOLLOWER threshold_mirror threshold_drain threshold_gate vss sg13_hv_nmos w=20u l=1u ng=2
* about 25 kOhm, 26 uA at tt
* (33 segments)
XTHRESHOLD_RESISTOR1 threshold_gate threshold_resistor1 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR2 threshold_resistor1 threshold_resistor2 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR3 threshold_resistor2 threshold_resistor3 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR4 threshold_resistor3 threshold_resistor4 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR5 threshold_resistor4 threshold_resistor5 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR6 threshold_resistor5 threshold_resistor6 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR7 threshold_resistor6 threshold_resistor7 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR8 threshold_resistor7 threshold_resistor8 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR9 threshold_resistor8 threshold_resistor9 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR10 threshold_resistor9 threshold_resistor10 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR11 threshold_resistor10 threshold_resistor11 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR12 threshold_resistor11 threshold_resistor12 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR13 threshold_resistor12 threshold_resistor13 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR14 threshold_resistor13 threshold_resistor14 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR15 threshold_resistor14 threshold_resistor15 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR16 threshold_resistor15 threshold_resistor16 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR17 threshold_resistor16 threshold_resistor17 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR18 threshold_resistor17 threshold_resistor18 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR19 threshold_resistor18 threshold_resistor19 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR20 threshold_resistor19 threshold_resistor20 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR21 threshold_resistor20 threshold_resistor21 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR22 threshold_resistor21 threshold_resistor22 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR23 threshold_resistor22 threshold_resistor23 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR24 threshold_resistor23 threshold_resistor24 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR25 threshold_resistor24 threshold_resistor25 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR26 threshold_resistor25 threshold_resistor26 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR27 threshold_resistor26 threshold_resistor27 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR28 threshold_resistor27 threshold_resistor28 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR29 threshold_resistor28 threshold_resistor29 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR30 threshold_resistor29 threshold_resistor30 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR31 threshold_resistor30 threshold_resistor31 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR32 threshold_resistor31 threshold_resistor32 vss rsil w=0.5u l=53.01u b=0
XTHRESHOLD_RESISTOR33 threshold_resistor32 vss vss rsil w=0.5u l=53.01u b=0
* two units as the core's, wide-swing diode
XTHRESHOLD_MIRROR_TOP1 threshold_mirror_top threshold_mirror vdd vdd sg13_hv_pmos w=20u l=6u ng=2
XTHRESHOLD_MIRROR_TOP2 threshold_mirror_top threshold_mirror vdd vdd sg13_hv_pmos w=20u l=6u ng=2
XTHRESHOLD_MIRROR_CASCODE1 threshold_mirror pcascode threshold_mirror_top vdd sg13_hv_pmos w=20u l=1u ng=2
XTHRESHOLD_MIRROR_CASCODE2 threshold_mirror pcascode threshold_mirror_top vdd sg13_hv_pmos w=20u l=1u ng=2

* START-UP
* always on, about 1 uA
XSENSE_PULLUP sense vss vdd vdd sg13_hv_pmos w=0.3u l=40u
* core running detector; the unit's W/L at its L, so it holds sense low against the pull-up
* even cold at 3.6 V, where the pull-up is strongest and the unit's gate lowest
XSENSE_DETECTOR sense ngate vss vss sg13_hv_nmos w=40u l=2u ng=4
* pulls pgate down
XKICK pgate sense st_a vss sg13_hv_nmos w=2u l=0.5u
* sense resistor, about 700 Ohm in two segments
XKICK_RESISTOR1 st_a st_mid vss rsil w=0.5u l=24.33u b=0
XKICK_RESISTOR2 st_mid st_b vss rsil w=0.5u l=24.33u b=0
* A second switch in series cuts the off-state leakage at 105 C.
XKICK_SWITCH st_b sense kick_enable vss sg13_hv_nmos w=2u l=0.5u
* opens the kick path in power-down, where the sense node sits high
XKICK_ENABLE kick_enable on vss vss sg13_hv_nmos w=2u l=0.5u

* POWER-DOWN
* The core is held off from both sides, the threshold mirror with it.
XOFF_PGATE pgate on vdd vdd sg13_hv_pmos w=1u l=0.5u
XOFF_THRESHOLD threshold_mirror on vdd vdd sg13_hv_pmos w=1u l=0.5u
XOFF_NGATE ngate onb vss vss sg13_hv_nmos w=1u l=0.45u
* Every output line is pulled to vss: the large mirror gates behind them would otherwise
* discharge through their diodes in weak inversion for tens of us.
XOFF_IBC ibc onb vss vss sg13_hv_nmos w=1u l=0.45u
XOFF_IBP ibp onb vss vss sg13_hv_nmos w=1u l=0.45u
XOFF_IBF ibf onb vss vss sg13_hv_nmos w=1u l=0.45u
XOFF_IBD ibd onb vss vss sg13_hv_nmos w=1u l=0.45u
* The cascode bias's diode and the threshold device hold their gates in weak inversion after the
* mirror stops, and the pcascode sink and the threshold follower then draw 13 uA from vdd 2 us
* into power-down, still 10 uA after 12 us: both gates are pulled to vss.
XOFF_NCASCODE ncascode onb vss vss sg13_hv_nmos w=1u l=0.45u
XOFF_THRESHOLD_DRAIN threshold_drain onb vss vss sg13_hv_nmos w=1u l=0.45u
.ends autia_bias
