* Hand-written in the form of an extracted core, for the wire-capacitance tests
.subckt urbix_core rfin rfout in1 b1 e1 o1 b2 vb2 e2 o2 vcc gnd en iref
XQ1_1 xs1_c1 b1 e1 gnd npn13G2 Nx=1
C0 b1 gnd 4.5f
C1 xs1_b1 gnd 2.5e-15
C2 b1 xs1_c1 0.25f
C3 e1 gnd c=6f
C4 xs1_c1 gnd 3f
.ends urbix_core
