Urbix TDD: en 200 ns on, 200 ns off for ten edges, stage currents against the en-high operating point
.include spice/passives.spice
.include spice/urbix_lna.spice

.param tfirst=20n ton=200n period=400n
.param final=0

.options rshunt=1e12

* en low at the operating point, then five on-periods through 1 kohm with 50 ps edges.
* The run stops before the sixth rising edge, so it holds exactly ten edges.
Vsup vcc 0 {vdd}
Ven enin 0 pulse({vdd*final} {vdd} {tfirst} 50p 50p {ton-50p} {period})
Ren enin en 1k

Rp1 rfin 0 50
Rp2 rfout 0 50

* the core and its reference directly, to reach the filter node and the gate line
Xshell rfin rfout vcc 0 in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc urbix_shell
Xcore rfin rfout in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc en iref urbix_core
Xref vccc iref gndc urbix_ref

.control
set wr_singlescale
set wr_vecnames
save v(en) v(xcore.vf) v(iref) l.xshell.xld1.l1#branch l.xshell.xld2.l1#branch

tran 50p 1.85u 0 0.5n
let ic1 = -l.xshell.xld1.l1#branch
let ic2 = -l.xshell.xld2.l1#branch
let vsg = v(xcore.vf) - v(iref)
wrdata tdd.txt v(en) ic1 ic2 vsg

* en-high operating point, which the benches take as the final value
alterparam final=1
reset
op
let ic1_final = -l.xshell.xld1.l1#branch
let ic2_final = -l.xshell.xld2.l1#branch
let vsg_final = v(xcore.vf) - v(iref)
echo "ic1_final = $&ic1_final" > tdd.par
echo "ic2_final = $&ic2_final" >> tdd.par
echo "vsg_final = $&vsg_final" >> tdd.par
.endc
.end
