autia ctrl_alone: the mode control alone, its four input states, vddl absent, rising and dropped
* Every case is its own instance with its own supplies, so that each current is read alone.
* Inputs at vddl stand for the MCU's high level, the outputs carry the switch gates' loads.

* INPUT STATES
* en and auto in 2 us phases: 00, 10, 11, 01, 11, 00
Vdd_seq vdd_seq 0 {vdd}
Vddl_seq vddl_seq 0 {vddl}
Ven_seq en_seq 0 pwl(0 0 2u 0 2.01u {vddl} 6u {vddl} 6.01u 0 8u 0 8.01u {vddl} 10u {vddl} 10.01u 0)
Vauto_seq auto_seq 0 pwl(0 0 4u 0 4.01u {vddl} 10u {vddl} 10.01u 0)
Xseq vdd_seq 0 vddl_seq en_seq auto_seq on_seq onb_seq adapt_seq fixed_seq autia_ctrl
Con_seq on_seq 0 0.3p
Conb_seq onb_seq 0 1p
Cadapt_seq adapt_seq 0 0.1p
Cfixed_seq fixed_seq 0 0.1p

* VDDL ABSENT
* from the input stages' nodes set high and set low; in the first case en and auto stand at the
* nominal vddl while vddl itself is 0 V, as an MCU output whose core domain is off may float up
Vdd_absent_on vdd_absent_on 0 {vdd}
Vinputs_absent_on inputs_absent_on 0 {vddl}
Xabsent_on vdd_absent_on 0 0 inputs_absent_on inputs_absent_on on_absent_on onb_absent_on adapt_absent_on fixed_absent_on autia_ctrl
Con_absent_on on_absent_on 0 0.3p
Conb_absent_on onb_absent_on 0 1p
Cadapt_absent_on adapt_absent_on 0 0.1p
Cfixed_absent_on fixed_absent_on 0 0.1p
.ic v(xabsent_on.en_q)={vdd} v(xabsent_on.en_qb)=0 v(xabsent_on.auto_q)={vdd} v(xabsent_on.auto_qb)=0

Vdd_absent_off vdd_absent_off 0 {vdd}
Xabsent_off vdd_absent_off 0 0 0 0 on_absent_off onb_absent_off adapt_absent_off fixed_absent_off autia_ctrl
Con_absent_off on_absent_off 0 0.3p
Conb_absent_off onb_absent_off 0 1p
Cadapt_absent_off adapt_absent_off 0 0.1p
Cfixed_absent_off fixed_absent_off 0 0.1p
.ic v(xabsent_off.en_q)=0 v(xabsent_off.en_qb)={vdd} v(xabsent_off.auto_q)=0 v(xabsent_off.auto_qb)={vdd}

* VDDL RISING AFTER VDD
* over 10 us from 1 us, the input stages' nodes set high; en low with auto high, then both high
Vdd_rise_low vdd_rise_low 0 {vdd}
Vddl_rise_low vddl_rise_low 0 pwl(0 0 1u 0 11u {vddl})
Xrise_low vdd_rise_low 0 vddl_rise_low 0 vddl_rise_low on_rise_low onb_rise_low adapt_rise_low fixed_rise_low autia_ctrl
Con_rise_low on_rise_low 0 0.3p
Conb_rise_low onb_rise_low 0 1p
Cadapt_rise_low adapt_rise_low 0 0.1p
Cfixed_rise_low fixed_rise_low 0 0.1p
.ic v(xrise_low.en_q)={vdd} v(xrise_low.en_qb)=0 v(xrise_low.auto_q)={vdd} v(xrise_low.auto_qb)=0

Vdd_rise_high vdd_rise_high 0 {vdd}
Vddl_rise_high vddl_rise_high 0 pwl(0 0 1u 0 11u {vddl})
Xrise_high vdd_rise_high 0 vddl_rise_high vddl_rise_high vddl_rise_high on_rise_high onb_rise_high adapt_rise_high fixed_rise_high autia_ctrl
Con_rise_high on_rise_high 0 0.3p
Conb_rise_high onb_rise_high 0 1p
Cadapt_rise_high adapt_rise_high 0 0.1p
Cfixed_rise_high fixed_rise_high 0 0.1p
.ic v(xrise_high.en_q)={vdd} v(xrise_high.en_qb)=0 v(xrise_high.auto_q)={vdd} v(xrise_high.auto_qb)=0

* VDDL DROPPED WHILE ON
* adaptive mode, then vddl and the inputs with it down to 0 V over 10 us from 2 us
Vdd_drop vdd_drop 0 {vdd}
Vddl_drop vddl_drop 0 pwl(0 {vddl} 2u {vddl} 12u 0)
Xdrop vdd_drop 0 vddl_drop vddl_drop vddl_drop on_drop onb_drop adapt_drop fixed_drop autia_ctrl
Con_drop on_drop 0 0.3p
Conb_drop onb_drop 0 1p
Cadapt_drop adapt_drop 0 0.1p
Cfixed_drop fixed_drop 0 0.1p

* INPUT STAGE SWITCHING
* One input ramped over 10 us from 1 us on a full vddl: the level at which its set path takes
* its stage's node through vdd / 2 is the gate voltage that switches the stage, which the
* detector's trip must exceed.
Vdd_write vdd_write 0 {vdd}
Vddl_write vddl_write 0 {vddl}
Ven_write en_write 0 pwl(0 0 1u 0 11u {vddl})
Xwrite_en vdd_write 0 vddl_write en_write 0 on_write_en onb_write_en adapt_write_en fixed_write_en autia_ctrl
Con_write_en on_write_en 0 0.3p
Conb_write_en onb_write_en 0 1p
Cadapt_write_en adapt_write_en 0 0.1p
Cfixed_write_en fixed_write_en 0 0.1p
Xwrite_auto vdd_write 0 vddl_write vddl_write en_write on_write_auto onb_write_auto adapt_write_auto fixed_write_auto autia_ctrl
Con_write_auto on_write_auto 0 0.3p
Conb_write_auto onb_write_auto 0 1p
Cadapt_write_auto adapt_write_auto 0 0.1p
Cfixed_write_auto fixed_write_auto 0 0.1p

.control
* The solver takes its own steps, at most 20 ns, so that each crossing is placed within 3 mV of
* the 0.12 V/us ramps.
tran 10n 16u 0 20n
let vdd = v(vdd_seq)
let idd_seq = -i(vdd_seq)
let iddl_seq = -i(vddl_seq)
let idd_absent_on = -i(vdd_absent_on)
let idd_absent_off = -i(vdd_absent_off)
let en_seq = v(en_seq)
let auto_seq = v(auto_seq)
let en_write = v(en_write)
write ctrl_alone.raw vdd idd_seq iddl_seq idd_absent_on idd_absent_off en_seq auto_seq en_write
+ v(vddl_rise_low) v(vddl_rise_high) v(vddl_drop)
+ v(on_seq) v(onb_seq) v(adapt_seq) v(fixed_seq) v(xseq.en_q) v(xseq.auto_q)
+ v(on_absent_on) v(onb_absent_on) v(adapt_absent_on) v(fixed_absent_on) v(xabsent_on.en_q) v(xabsent_on.auto_q)
+ v(on_absent_off) v(onb_absent_off) v(adapt_absent_off) v(fixed_absent_off) v(xabsent_off.en_q) v(xabsent_off.auto_q)
+ v(on_rise_low) v(onb_rise_low) v(adapt_rise_low) v(fixed_rise_low) v(xrise_low.en_q) v(xrise_low.auto_q)
+ v(on_rise_high) v(onb_rise_high) v(adapt_rise_high) v(fixed_rise_high) v(xrise_high.en_q) v(xrise_high.auto_q)
+ v(on_drop) v(onb_drop) v(adapt_drop) v(fixed_drop) v(xdrop.en_q) v(xdrop.auto_q)
+ v(on_write_en) v(onb_write_en) v(adapt_write_en) v(fixed_write_en) v(xwrite_en.en_q) v(xwrite_en.auto_q)
+ v(on_write_auto) v(onb_write_auto) v(adapt_write_auto) v(fixed_write_auto) v(xwrite_auto.en_q) v(xwrite_auto.auto_q)
+ v(xwrite_en.en_qb) v(xwrite_auto.auto_qb)
.endc
.end
