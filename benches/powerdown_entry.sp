Urbix power-down entry: supply current after en falls
.include spice/passives.spice
.include spice/urbix_lna.spice

.param tfall=5n

.options rshunt=1e12

* en high at the operating point, falling at tfall through 1 kohm with a 50 ps edge
Vsup vcc 0 {vdd}
Ven enin 0 pwl(0 {vdd} {tfall} {vdd} {tfall+50p} 0)
Ren enin en 1k

Rp1 rfin 0 50
Rp2 rfout 0 50

Xlna rfin rfout vcc 0 en urbix_lna

.control
set wr_singlescale
set wr_vecnames
save v(en) vsup#branch
tran 50p 405n 0 0.5n
let idd = -vsup#branch
wrdata entry.txt v(en) idd
.endc
.end
