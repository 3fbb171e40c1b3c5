# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
simulations of the block named, at the corner named.

## Booster load too wide (autia_core)
The first core drew Rb as a 2 um wide rsil (1070 um long). Its body capacitance, about 0.09 fF/um2,
put roughly 190 fF on the CG gate, which doubled the regulated cascode's input inductance
L = C_G1 / (gm1 gm2). The input current peaked by 1.64 dB at tt, and by 3.3 dB with 0.75 pF of the
photodiode capacitance moved onto the pin. Fix: Rb drawn 0.5 um wide (270 um), which brought the
peaking to 0.76 dB at tt and 2.5 dB with the pad share, with the booster bias unchanged.

## Mirror gate filter let the operating point run away (autia_core)
The CG sinks first took their gate from the mirror's diode through a 2 kOhm rsil with a bypass
capacitor. In 2 of 24 fixed-seed mismatch samples at tt the operating point ended at a non-physical
solution (the sink gate at about 1e15 V, every sink off), which read as a 20 mV offset. The node had
no DC path but the resistor, whose r3_cmc model flattens at large voltage. Fix: the sinks share the
diode's gate node directly, and the bypass capacitor sits on that node.
