.subckt autia_ctrl vdd vss vddl en auto on onb adapt fixed
* The detector's NMOS are at the input stages' L, so that its trip follows the vddl at which an
* input stage switches over process, supply and temperature.

* EN INPUT STAGE
* A ratioed inverter, not a latch: its node has one level for each input level, so that no
* state is held while vddl is away and the operating point has one solution. The load's
* 9 to 26 uA flows only while en is high and vddl present, that is while the receiver is on.
* 0.3/2 um: strong enough that en_qb stands on its own against the solver's gmin steps
XEN_LOAD en_qb vss vdd vdd sg13_hv_pmos w=0.3u l=2u
* 80 um in eight 10 um units, at the detector's L: a set path 12 times below the detector's
* current density, so that a vddl that the detector passes switches the stage by 60 mV or more
XEN_SET1 en_qb en en_set vss sg13_hv_nmos w=10u l=0.45u
XEN_SET2 en_qb en en_set vss sg13_hv_nmos w=10u l=0.45u
XEN_SET3 en_qb en en_set vss sg13_hv_nmos w=10u l=0.45u
XEN_SET4 en_qb en en_set vss sg13_hv_nmos w=10u l=0.45u
XEN_SET5 en_qb en en_set vss sg13_hv_nmos w=10u l=0.45u
XEN_SET6 en_qb en en_set vss sg13_hv_nmos w=10u l=0.45u
XEN_SET7 en_qb en en_set vss sg13_hv_nmos w=10u l=0.45u
XEN_SET8 en_qb en en_set vss sg13_hv_nmos w=10u l=0.45u
* opens the set path while vddl is below the detector's trip, so that an en left high by an
* unpowered MCU output draws nothing; full vdd on its gate, about 3 mV in series
XEN_ENABLE en_set present vss vss sg13_hv_nmos w=10u l=0.45u
* skewed to switch near 0.8 V, so that en_q is low well before en_qb reaches vdd / 2
XEN_Q_N en_q en_qb vss vss sg13_hv_nmos w=2u l=0.45u
XEN_Q_P en_q en_qb vdd vdd sg13_hv_pmos w=0.3u l=2u

* AUTO INPUT STAGE
* the same stage, its pull-down opened while en is low, so that auto high draws nothing in
* power-down; auto_q is auto and en
XAUTO_LOAD auto_qb vss vdd vdd sg13_hv_pmos w=0.3u l=2u
XAUTO_SET1 auto_qb auto auto_set vss sg13_hv_nmos w=10u l=0.45u
XAUTO_SET2 auto_qb auto auto_set vss sg13_hv_nmos w=10u l=0.45u
XAUTO_SET3 auto_qb auto auto_set vss sg13_hv_nmos w=10u l=0.45u
XAUTO_SET4 auto_qb auto auto_set vss sg13_hv_nmos w=10u l=0.45u
XAUTO_SET5 auto_qb auto auto_set vss sg13_hv_nmos w=10u l=0.45u
XAUTO_SET6 auto_qb auto auto_set vss sg13_hv_nmos w=10u l=0.45u
XAUTO_SET7 auto_qb auto auto_set vss sg13_hv_nmos w=10u l=0.45u
XAUTO_SET8 auto_qb auto auto_set vss sg13_hv_nmos w=10u l=0.45u
* full vdd on its gate: about 3 mV in series with the set path at the load's current
XAUTO_ENABLE auto_set en_q vss vss sg13_hv_nmos w=10u l=0.45u
* skewed as en's
XAUTO_Q_N auto_q auto_qb vss vss sg13_hv_nmos w=2u l=0.45u
XAUTO_Q_P auto_q auto_qb vdd vdd sg13_hv_pmos w=0.3u l=2u

* VDDL DETECTOR
* Six narrow NMOS at the set paths' L in series (0.19 squares) against four 0.3/40 um PMOS in
* series (0.19 uA): about 1 uA a square at the trip, twelve times a set path's density where its
* stage switches (15.6 uA on 178 squares), so that the trip lies above the vddl that switches an
* input stage, by 75 to 124 mV with vddl falling at 0.12 V/us (extracted layout, five corners).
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
* 0.3/8 um: its crossbar current while sense passes slowly through the threshold, as vddl rises,
* stays near 5 uA at ff_cold; 0.3/2 um drew 5.1 uA from the receiver over a 0.5 us window there
XPRESENT_P present sense vdd vdd sg13_hv_pmos w=0.3u l=8u

* OUTPUTS
* on = en and vddl present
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
* fixed = not (auto and on), 0.1 pF
XFIXED_N1 fixed on fixed_low vss sg13_hv_nmos w=1u l=0.45u
XFIXED_N2 fixed_low auto_q vss vss sg13_hv_nmos w=1u l=0.45u
XFIXED_P1 fixed auto_q vdd vdd sg13_hv_pmos w=1u l=0.4u
XFIXED_P2 fixed on vdd vdd sg13_hv_pmos w=1u l=0.4u
* 0.1 pF
XADAPT_N adapt fixed vss vss sg13_hv_nmos w=1u l=0.45u
XADAPT_P adapt fixed vdd vdd sg13_hv_pmos w=1u l=0.4u
.ends autia_ctrl
