* Hand-written stage for the instance reader, with a continuation line and an inline comment
.subckt stage in out bias gnd
XQ1 c in e gnd npn13G2 Nx=1
XQ2 c in e gnd npn13G2
+ Nx=1
XR1 bias in gnd rppd w=1u l=3.5u $ 1 kohm
.ends stage
