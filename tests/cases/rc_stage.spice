* A 10 kohm series resistor: with the deck's load capacitor it forms one RC stage
.subckt rc_stage A VGND VNB VPB VPWR Y
r1 A Y 10k
.ends rc_stage
