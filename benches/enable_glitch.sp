Urbix short power-downs: en low for 10 ns, then a 2 ns low glitch on en under a -40 dBm carrier
.include spice/passives.spice
.include spice/urbix_lna.spice

.param tfall=5n width=10n
.param emf=0

.options rshunt=1e12

* en high at the operating point, low from tfall for width, through 1 kohm with 50 ps edges
Vsup vcc 0 {vdd}
Ven enin 0 pwl(0 {vdd} {tfall} {vdd} {tfall+50p} 0 {tfall+width} 0 {tfall+width+50p} {vdd})
Ren enin en 1k

Vp1 s1 0 dc 0 ac 1 sin(0 {emf} 28e9)
Rp1 s1 p1 50
Rp2 rfout 0 50

Xlna p1 rfout vcc 0 en urbix_lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(en) l.xlna.xshell.xld1.l1#branch l.xlna.xshell.xld2.l1#branch

* final gain at the en-high operating point, where both runs start
op
ac lin 1 28e9 28e9
wrdata final.txt v(rfout)

* 10 ns power-down, no carrier
tran 10p 80n 0 0.1n
let ic1 = -l.xlna.xshell.xld1.l1#branch
let ic2 = -l.xlna.xshell.xld2.l1#branch
wrdata powerdown.txt v(en) ic1 ic2

* 2 ns glitch under the carrier, 2 ns after its start
alterparam tfall=2n
alterparam width=2n
alterparam emf=6.325m
reset
tran 2p 22n 0 2p
let ic1 = -l.xlna.xshell.xld1.l1#branch
let ic2 = -l.xlna.xshell.xld2.l1#branch
wrdata glitch.txt v(rfout) v(en) ic1 ic2
echo "amplitude = 6.325e-3" > enable_glitch.par
echo "frequency = 28e9" >> enable_glitch.par
echo "glitch = 2.025e-9" >> enable_glitch.par
.endc
.end
