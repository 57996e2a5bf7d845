* Lumped inductor and pad models, Q = 15 at 28 GHz

* Series L with the loss resistance that gives Q = 15 at 28 GHz. The resistance is held
* constant with frequency, so Q rises below the band and falls above it, as a spiral's does.
.subckt ind_q15 a b l=1n
.param rloss = {2*3.14159265*28e9*l/15}
L1 a m {l}
R1 m b {rloss}
.ends ind_q15

* RF pad on the top metal: shunt capacitance with its loss as a parallel resistance at Q = 15
.subckt pad_rf p gnd c=30f
.param rloss = {15/(2*3.14159265*28e9*c)}
C1 p gnd {c}
R1 p gnd {rloss}
.ends pad_rf
