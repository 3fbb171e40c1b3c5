* bias core current probe: v(nr) over a replica of the core's resistor at the same corner
XRrep rep 0 0 rsil w=1u l=43.8u b=19
Vrep rep 0 1
