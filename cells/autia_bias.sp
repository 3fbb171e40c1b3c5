.subckt autia_bias vdd vss ibc ibp ibf
* Junction areas: as/ad stay 0 so the kit subcircuit computes them from w and ng.

* CORE
* unit device, weak inversion; 400 um2, because its Vth mismatch against n VT ln 8 (about 70 mV)
* is the reference current's error
XUNIT ngate ngate vss vss sg13_hv_nmos w=200u l=2u ng=20
* eight units, same 10u fingers
XMULTIPLE right_bottom ngate nr vss sg13_hv_nmos w=1600u l=2u ng=160
* fixes drain against supply
XMULTIPLE_CASCODE pgate ncascode right_bottom vss sg13_hv_nmos w=20u l=1u ng=2
* about 6.2 kOhm, 876 squares
* Sets I = n VT ln(8) / R; the rsil tempco nearly cancels that of VT.
XCORE_RESISTOR nr vss vss rsil w=1u l=43.8u b=19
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
* twice the core PMOS; ibc 2.4 % more, so the offset is alike at ff, wcs, 105 C and at ff_hot, 3.6 V
XIBC_TOP ibc_top pgate vdd vdd sg13_hv_pmos w=40.96u l=6u ng=4
XIBC_CASCODE ibc pcascode ibc_top vdd sg13_hv_pmos w=40.96u l=1u ng=4
XIBP_TOP ibp_top pgate vdd vdd sg13_hv_pmos w=40u l=6u ng=4
XIBP_CASCODE ibp pcascode ibp_top vdd sg13_hv_pmos w=40u l=1u ng=4
XIBF_TOP ibf_top pgate vdd vdd sg13_hv_pmos w=40u l=6u ng=4
XIBF_CASCODE ibf pcascode ibf_top vdd sg13_hv_pmos w=40u l=1u ng=4

* START-UP
* always on, about 1 uA
XSENSE_PULLUP sense vss vdd vdd sg13_hv_pmos w=0.3u l=40u
* core running detector; the unit's W/L at its L, so it holds sense low against the pull-up
* even cold at 3.6 V, where the pull-up is strongest and the unit's gate lowest
XSENSE_DETECTOR sense ngate vss vss sg13_hv_nmos w=40u l=2u ng=4
* pulls pgate down
XKICK pgate sense st_a vss sg13_hv_nmos w=2u l=0.5u
* sense resistor, about 700 Ohm
XKICK_RESISTOR st_a st_b vss rsil w=0.5u l=50u b=0
* A second switch in series cuts the off-state leakage at 105 C.
XKICK_SWITCH st_b sense vss vss sg13_hv_nmos w=2u l=0.5u

* WIRE LOADS
* estimated wire load
XWIRE_PGATE pgate vss cparasitic c=10f
* estimated wire load
XWIRE_PCASCODE pcascode vss cparasitic c=10f
* estimated wire load
XWIRE_NGATE ngate vss cparasitic c=5f
* estimated wire load
XWIRE_NCASCODE ncascode vss cparasitic c=3f
* estimated wire load
XWIRE_NR nr vss cparasitic c=5f
.ends autia_bias
