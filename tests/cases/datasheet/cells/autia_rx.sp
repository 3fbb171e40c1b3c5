.subckt autia_rx vdd vss vddl en auto iin outp outn
.ends autia_rx
