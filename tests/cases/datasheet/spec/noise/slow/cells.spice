* The cells of bench noise
* urbix_core, extracted by Magic
.subckt urbix_core rfin rfout in1 b1 e1 o1 b2 vb2 e2 o2 vcc vss en iref
.ends urbix_core
* urbix_ref
.subckt urbix_ref vcc iref vss
.ends urbix_ref
