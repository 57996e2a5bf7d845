* Hand-written extracted core with one capacitor value that is not a number
.subckt urbix_core rfin b1 gnd
C0 b1 gnd 4.5f
C1 xs1_b1 gnd four
.ends urbix_core
