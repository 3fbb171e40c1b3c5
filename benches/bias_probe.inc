* bias core current probe: v(nr) over a replica of the core's resistor at the same corner
XRrep rep rep_1 0 rsil w=1u l=43.76u b=0
XRrep2 rep_1 rep_2 0 rsil w=1u l=43.76u b=0
XRrep3 rep_2 rep_3 0 rsil w=1u l=43.76u b=0
XRrep4 rep_3 rep_4 0 rsil w=1u l=43.76u b=0
XRrep5 rep_4 rep_5 0 rsil w=1u l=43.76u b=0
XRrep6 rep_5 rep_6 0 rsil w=1u l=43.76u b=0
XRrep7 rep_6 rep_7 0 rsil w=1u l=43.76u b=0
XRrep8 rep_7 rep_8 0 rsil w=1u l=43.76u b=0
XRrep9 rep_8 rep_9 0 rsil w=1u l=43.76u b=0
XRrep10 rep_9 rep_10 0 rsil w=1u l=43.76u b=0
XRrep11 rep_10 rep_11 0 rsil w=1u l=43.76u b=0
XRrep12 rep_11 rep_12 0 rsil w=1u l=43.76u b=0
XRrep13 rep_12 rep_13 0 rsil w=1u l=43.76u b=0
XRrep14 rep_13 rep_14 0 rsil w=1u l=43.76u b=0
XRrep15 rep_14 rep_15 0 rsil w=1u l=43.76u b=0
XRrep16 rep_15 rep_16 0 rsil w=1u l=43.76u b=0
XRrep17 rep_16 rep_17 0 rsil w=1u l=43.76u b=0
XRrep18 rep_17 rep_18 0 rsil w=1u l=43.76u b=0
XRrep19 rep_18 rep_19 0 rsil w=1u l=43.76u b=0
XRrep20 rep_19 0 0 rsil w=1u l=43.76u b=0
Vrep rep 0 1
