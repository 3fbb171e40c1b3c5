.subckt autia_rx vdd vss iin outp outn
.ends autia_rx
