Urbix wake-up: en rising with a 50 ps edge under a -40 dBm carrier at 28 GHz
.include spice/passives.spice
.include spice/urbix_lna.spice

.param tedge=3n emf=6.325m
.param final=0

* With en low, stage 1's node between its input cells and cascode has no DC path.
.options rshunt=1e12

* Supply at vdd. en is low at the operating point and rises at tedge; the final run holds it high.
Vsup vcc 0 {vdd}
Ven enin 0 pwl(0 {vdd*final} {tedge} {vdd*final} {tedge+50p} {vdd})
Ren enin en 1k

* carrier from the start, 3 ns before the edge
Vp1 s1 0 dc 0 ac 1 sin(0 {emf} 28e9)
Rp1 s1 p1 50
Rp2 rfout 0 50

Xlna p1 rfout vcc 0 en urbix_lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(en) l.xlna.xshell.xld1.l1#branch l.xlna.xshell.xld2.l1#branch

* en-low operating point
op
let ic1_off_ua = -1e6*l.xlna.xshell.xld1.l1#branch
let ic2_off_ua = -1e6*l.xlna.xshell.xld2.l1#branch
print ic1_off_ua ic2_off_ua

tran 1p 53n 0 1p

* stage currents; the post takes their overshoot with the carrier averaged out
let ic1 = -l.xlna.xshell.xld1.l1#branch
let ic2 = -l.xlna.xshell.xld2.l1#branch

wrdata wakeup.txt v(rfout) v(en) ic1 ic2
echo "amplitude = 6.325e-3" > wakeup.par
echo "frequency = 28e9" >> wakeup.par
echo "edge = 3.025e-9" >> wakeup.par

* final value: AC at the en-high operating point of the same sample
alterparam final=1
reset
op
let ic1_final_ma = -1000*l.xlna.xshell.xld1.l1#branch
let ic2_final_ma = -1000*l.xlna.xshell.xld2.l1#branch
print ic1_final_ma ic2_final_ma
ac lin 1 28e9 28e9
wrdata final.txt v(rfout)
.endc
.end
