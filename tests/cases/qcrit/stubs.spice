* Stub latches without kit devices, for the ends of the Qcrit bisection

* S follows D through 1 kohm whatever GATE does, so S is back at D 2 ns
* after any pulse and nothing flips Q
.subckt stub_firm D GATE Q VGND VNB VPB VPWR
R1 D S 1k
C1 S VGND 10f
E1 Q VGND S VGND 1
.ends stub_firm

* Q shows the inverse of S, so Q stands on the wrong side without a pulse
.subckt stub_leaky D GATE Q VGND VNB VPB VPWR
R1 D S 1k
C1 S VGND 10f
E1 Q VGND VPWR S 1
.ends stub_leaky

* S is written from D at 10 mS while GATE is high and kept at 1 mS toward
* the rail on its side of 0.7 V, so a 0 flips at less charge than a 1
.subckt stub_soft D GATE Q VGND VNB VPB VPWR
Bwrite VGND S I = 10m * V(GATE) / V(VPWR) * (V(D) - V(S))
Bkeep VGND S I = 1m * (V(VPWR) * (1 + tanh((V(S) - 0.7) / 0.02)) / 2 - V(S))
C1 S VGND 10f
E1 Q VGND S VGND 1
.ends stub_soft
