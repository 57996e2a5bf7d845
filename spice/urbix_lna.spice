* Urbix top level: pads, lumped inductors, ground-return and supply paths around the core

* Everything outside the drawn core. Benches that probe inside the core place this shell
* beside their own core instance, so that signoff can map the core's inner nets.
.subckt urbix_shell rfin rfout vcc gnd in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc

* pads
Xpadin rfin gnd pad_rf c=30f
Xpadout rfout gnd pad_rf c=30f

* matching and load inductors, Q = 15. Le2 degenerates stage 2 for linearity, because stage
* 2's 3 mA limits the output swing: the whole amplifier gives 18.7 dB at tt and an input P1dB
* of -17.2 dBm on the extracted core (make p1db). Each value is the whole inductance that its stage needs from the core's port,
* so the route inside the core is part of it: the inductor drawn outside is this less the
* route's estimate in Route inductance of the drawn core (make routes), for example 51 of Le's 60 pH.
Xlb in1 b1 ind_q15 l=0.4n
Xle e1 gnde ind_q15 l=60p
Xld1 o1 vccc ind_q15 l=0.2n
Xlch2 vb2 b2 ind_q15 l=0.5n
Xle2 e2 gndc ind_q15 l=65p
Xld2 o2 vccc ind_q15 l=0.26n

* Ground return: eight bumps of 32 pH in parallel. Despoisse's thesis (chapter 3, section
* II.1.c) traces an oscillation to a ground path that the simulation had shorted, so it is
* never left out. The output's return current flows in it, and the whole core moves with it
* against the source's ground, so stage 1's emitter inductor returns through a bump of its own.
* With one shared return of four bumps K fell to 1.4 at fast.
Xlgnd gndc gnd ind_q15 l=4p
Xlbe gnde gnd ind_q15 l=32p

* supply path from the shared 1.5 V rail
Xlvcc vcc vccc ind_q15 l=50p
.ends urbix_shell

.subckt urbix_lna rfin rfout vcc gnd en
Xshell rfin rfout vcc gnd in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc urbix_shell
Xcore rfin rfout in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc en iref urbix_core
Xref vccc iref gndc urbix_ref
.ends urbix_lna
