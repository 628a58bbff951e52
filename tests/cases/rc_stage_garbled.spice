* The RC stage with a FET of a model that no kit defines
.subckt rc_stage A VGND VNB VPB VPWR Y
r1 A Y 10k
xm1 Y A VGND VNB nokit__nfet w=1 l=0.15
.ends rc_stage
