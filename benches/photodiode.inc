* PHOTODIODE AND COMPARATOR LOAD
* cpad is the share of cpd that sits on the pin itself (the MCU's pad and ESD), undamped by rpd;
* its current returns through pad, so a bench can measure it apart.
.subckt photodiode pd iin pad cpad=0 cpd=1.5p rpd=50 noisy=1
Cpd pd 0 {cpd-cpad}
Rpd pd iin {rpd} noisy={noisy}
Cpad iin pad {cpad+1e-18}
.ends photodiode

* the comparator's inputs
.subckt comparator_load outp outn cload=200f
Clp outp 0 {cload}
Cln outn 0 {cload}
.ends comparator_load
