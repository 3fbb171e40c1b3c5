.subckt autia_ctrl vdd vss vddl en auto on onb adapt fixed
* Every long PMOS is the same 0.3/40 um unit, and the detector NMOS are at the pull-downs' L, so
* that the detector's trip follows the latches' write level over process, supply and temperature.

* INPUT INVERTERS
* thin oxide on vddl; L of 0.3 um for leakage at 105 C
XEN_INV_N en_b en vss vss sg13_lv_nmos w=0.5u l=0.3u
XEN_INV_P en_b en vddl vddl sg13_lv_pmos w=1u l=0.3u
XAUTO_INV_N auto_b auto vss vss sg13_lv_nmos w=0.5u l=0.3u
XAUTO_INV_P auto_b auto vddl vddl sg13_lv_pmos w=1u l=0.3u

* EN LATCH
* about 0.75 uA at tt, weak so that 1.08 V of gate drive writes it by far at ss, -40 C
XEN_LATCH_P en_q en_qb vdd vdd sg13_hv_pmos w=0.3u l=40u
XEN_LATCH_PB en_qb en_q vdd vdd sg13_hv_pmos w=0.3u l=40u
* wide, so that the detector's NMOS can be a small share of it
XEN_SET en_set en vss vss sg13_hv_nmos w=4u l=0.45u
* opens the set path while vddl is below the detector's trip, so that the reset never fights it
XEN_ENABLE en_qb present en_set vss sg13_hv_nmos w=4u l=0.45u
XEN_CLEAR en_q en_b vss vss sg13_hv_nmos w=4u l=0.45u
* The reset drives both nodes with the full vdd, so that it clears the latch from any state
* and neither node floats while the set path is open.
XEN_RESET en_q absent vss vss sg13_hv_nmos w=1u l=0.45u
XEN_RESET_P en_qb present vdd vdd sg13_hv_pmos w=1u l=0.4u

* AUTO LATCH
XAUTO_LATCH_P auto_q auto_qb vdd vdd sg13_hv_pmos w=0.3u l=40u
XAUTO_LATCH_PB auto_qb auto_q vdd vdd sg13_hv_pmos w=0.3u l=40u
XAUTO_SET auto_set auto vss vss sg13_hv_nmos w=4u l=0.45u
XAUTO_ENABLE auto_qb present auto_set vss sg13_hv_nmos w=4u l=0.45u
XAUTO_CLEAR auto_q auto_b vss vss sg13_hv_nmos w=4u l=0.45u
XAUTO_RESET auto_q absent vss vss sg13_hv_nmos w=1u l=0.45u
XAUTO_RESET_P auto_qb present vdd vdd sg13_hv_pmos w=1u l=0.4u

* VDDL DETECTOR
* Six narrow NMOS at the pull-downs' L in series (W/L 1/24 of a set path) against four latch PMOS
* units in series (1/4 of one): the detector trips where a set path would carry six times a latch
* PMOS current, 76 to 118 mV above the vddl that writes a latch with vddl falling at 0.12 V/us.
XDETECT1 sense vddl detect1 vss sg13_hv_nmos w=0.5u l=0.45u
XDETECT2 detect1 vddl detect2 vss sg13_hv_nmos w=0.5u l=0.45u
XDETECT3 detect2 vddl detect3 vss sg13_hv_nmos w=0.5u l=0.45u
XDETECT4 detect3 vddl detect4 vss sg13_hv_nmos w=0.5u l=0.45u
XDETECT5 detect4 vddl detect5 vss sg13_hv_nmos w=0.5u l=0.45u
XDETECT6 detect5 vddl vss vss sg13_hv_nmos w=0.5u l=0.45u
* about 0.2 uA while vddl is up
XPULLUP1 pullup1 vss vdd vdd sg13_hv_pmos w=0.3u l=40u
XPULLUP2 pullup2 vss pullup1 vdd sg13_hv_pmos w=0.3u l=40u
XPULLUP3 pullup3 vss pullup2 vdd sg13_hv_pmos w=0.3u l=40u
XPULLUP4 sense vss pullup3 vdd sg13_hv_pmos w=0.3u l=40u
* hysteresis: twice the pull-up while vddl is absent, off once it is present
* The switch is short, so that present's edge hardly couples into sense against the feedback,
* and it sits at the sense end, so that no node of the branch floats while it is open.
XHYSTERESIS1 hysteresis1 vss vdd vdd sg13_hv_pmos w=0.3u l=40u
XHYSTERESIS2 hysteresis2 vss hysteresis1 vdd sg13_hv_pmos w=0.3u l=40u
XHYSTERESIS_SWITCH sense present hysteresis2 vdd sg13_hv_pmos w=0.5u l=0.4u
* Skewed low, so that sense rises less before a falling vddl is seen: this shortens the lag that
* the 0.2 uA pull-up on the sense node's 20 fF of wiring adds to the falling trip.
XPRESENT_N present sense vss vss sg13_hv_nmos w=2u l=0.45u
XPRESENT_P present sense vdd vdd sg13_hv_pmos w=0.3u l=2u
XABSENT_N absent present vss vss sg13_hv_nmos w=1u l=0.45u
XABSENT_P absent present vdd vdd sg13_hv_pmos w=1u l=0.4u

* OUTPUTS
* on = en latched and vddl present
XOFF_N1 off present off_low vss sg13_hv_nmos w=1u l=0.45u
XOFF_N2 off_low en_q vss vss sg13_hv_nmos w=1u l=0.45u
XOFF_P1 off en_q vdd vdd sg13_hv_pmos w=1u l=0.4u
XOFF_P2 off present vdd vdd sg13_hv_pmos w=1u l=0.4u
* 0.3 pF
XON_N on off vss vss sg13_hv_nmos w=1u l=0.45u
XON_P on off vdd vdd sg13_hv_pmos w=2u l=0.4u
* 1 pF of switch gates
XONB_N onb on vss vss sg13_hv_nmos w=2u l=0.45u
XONB_P onb on vdd vdd sg13_hv_pmos w=4u l=0.4u
* fixed = not (auto latched and on), 0.1 pF
XFIXED_N1 fixed on fixed_low vss sg13_hv_nmos w=1u l=0.45u
XFIXED_N2 fixed_low auto_q vss vss sg13_hv_nmos w=1u l=0.45u
XFIXED_P1 fixed auto_q vdd vdd sg13_hv_pmos w=1u l=0.4u
XFIXED_P2 fixed on vdd vdd sg13_hv_pmos w=1u l=0.4u
* 0.1 pF
XADAPT_N adapt fixed vss vss sg13_hv_nmos w=1u l=0.45u
XADAPT_P adapt fixed vdd vdd sg13_hv_pmos w=1u l=0.4u
.ends autia_ctrl
