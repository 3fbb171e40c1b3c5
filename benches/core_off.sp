autia core_off: the core powered down, dark and lit
.include photodiode.inc
.param ipd=0
VDD vdd 0 {vdd}

* POWER-DOWN
* onb and fixed high, adapt low, and the bias's lines pulled to vss
Vonb onb 0 {vdd}
Vfixed fixed 0 {vdd}
Vadapt adapt 0 0
Vibc ibc 0 0
Xcore vdd 0 onb fixed adapt iin dref ibc vos vor autia_core

* LOADS
* the post-amplifier's pair gates, which draw no current, and no current on the dummy's copy
Cvos vos 0 0.3p
Cvor vor 0 0.3p
Idum dref 0 dc 0

* PHOTODIODE
* the source pulls the photocurrent out of iin through the photodiode's 50 Ohm
Ipd pd 0 dc {ipd}
Xpd pd iin 0 photodiode

.control
op
let idd_dark_ua = -i(vdd) * 1e6
let vin_dark_mv = v(iin) * 1e3
print idd_dark_ua vin_dark_mv
alterparam ipd=40u
reset
op
let idd_40u_ua = -i(vdd) * 1e6
let vin_40u_mv = v(iin) * 1e3
print idd_40u_ua vin_40u_mv
alterparam ipd=400u
reset
op
let idd_400u_ua = -i(vdd) * 1e6
let vin_400u_mv = v(iin) * 1e3
print idd_400u_ua vin_400u_mv
.endc
.end
