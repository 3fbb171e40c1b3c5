photocurrent returned to a net that nothing else touches
VDD vdd 0 3.3
X1 vdd 0 iin outp outn autia_rx
* Rret vss 0 1k
Ipd pd
+ vss dc 20u
Cpd pd 0 1.5p
Rpd pd iin 50 ; Rvss vss 0 1
Clp outp 0 200f
Cln outn 0 200f
.control
save vss
tran 1n 10n
.endc
.end
