* sink saturation probes: a common-gate sink (20 mirror units on its Rs chain) and the
* reference sink (2 units on its R4 chain), with their gates on the receiver's ibc and their
* drains on vdd; vdss hardly depends on the drain, and each source sits where the real one does
Bsink_gate sink_gate 0 v=v(x1.ibc)
XMcg vdd sink_gate ncg 0 sg13_hv_nmos w=320u l=2u ng=20
XRcg1 ncg rcg1 0 rsil w=2u l=41.77u b=0
XRcg2 rcg1 rcg2 0 rsil w=2u l=41.77u b=0
XRcg3 rcg2 rcg3 0 rsil w=2u l=41.77u b=0
XRcg4 rcg3 rcg4 0 rsil w=2u l=41.77u b=0
XRcg5 rcg4 rcg5 0 rsil w=2u l=41.77u b=0
XRcg6 rcg5 rcg6 0 rsil w=2u l=41.77u b=0
XRcg7 rcg6 rcg7 0 rsil w=2u l=41.77u b=0
XRcg8 rcg7 rcg8 0 rsil w=2u l=41.77u b=0
XRcg9 rcg8 rcg9 0 rsil w=2u l=41.77u b=0
XRcg10 rcg9 0 0 rsil w=2u l=41.77u b=0
XMref vdd sink_gate nref 0 sg13_hv_nmos w=32u l=2u ng=2
XRref1 nref rref1 0 rsil w=0.5u l=42.38u b=0
XRref2 rref1 rref2 0 rsil w=0.5u l=42.38u b=0
XRref3 rref2 rref3 0 rsil w=0.5u l=42.38u b=0
XRref4 rref3 rref4 0 rsil w=0.5u l=42.38u b=0
XRref5 rref4 rref5 0 rsil w=0.5u l=42.38u b=0
XRref6 rref5 rref6 0 rsil w=0.5u l=42.38u b=0
XRref7 rref6 rref7 0 rsil w=0.5u l=42.38u b=0
XRref8 rref7 rref8 0 rsil w=0.5u l=42.38u b=0
XRref9 rref8 rref9 0 rsil w=0.5u l=42.38u b=0
XRref10 rref9 rref10 0 rsil w=0.5u l=42.38u b=0
XRref11 rref10 rref11 0 rsil w=0.5u l=42.38u b=0
XRref12 rref11 rref12 0 rsil w=0.5u l=42.38u b=0
XRref13 rref12 rref13 0 rsil w=0.5u l=42.38u b=0
XRref14 rref13 rref14 0 rsil w=0.5u l=42.38u b=0
XRref15 rref14 rref15 0 rsil w=0.5u l=42.38u b=0
XRref16 rref15 rref16 0 rsil w=0.5u l=42.38u b=0
XRref17 rref16 rref17 0 rsil w=0.5u l=42.38u b=0
XRref18 rref17 rref18 0 rsil w=0.5u l=42.38u b=0
XRref19 rref18 rref19 0 rsil w=0.5u l=42.38u b=0
XRref20 rref19 rref20 0 rsil w=0.5u l=42.38u b=0
XRref21 rref20 rref21 0 rsil w=0.5u l=42.38u b=0
XRref22 rref21 rref22 0 rsil w=0.5u l=42.38u b=0
XRref23 rref22 rref23 0 rsil w=0.5u l=42.38u b=0
XRref24 rref23 rref24 0 rsil w=0.5u l=42.38u b=0
XRref25 rref24 0 0 rsil w=0.5u l=42.38u b=0
