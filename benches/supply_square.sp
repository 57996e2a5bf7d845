Urbix digital-like supply noise: +-50 mV square wave at 100 MHz with 100 ps edges on vcc under a -40 dBm carrier
.include spice/passives.spice
.include spice/urbix_lna.spice

.param emf=6.325m

* The supply starts at vdd and rises into a high half of a quarter period, so that the filter
* node starts in the middle of its steady swing rather than 50 mV under it. From 3.5 ns on the
* wave repeats every 10 ns, falling at 3.55 ns and rising at 8.55 ns (edge midpoints).
Vsup vcc 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd+50m} 3.5n {vdd+50m} 3.6n {vdd-50m} 8.5n {vdd-50m}
+ 8.6n {vdd+50m} 13.5n {vdd+50m}) r=3.5n
Ven enin 0 {vdd}
Ren enin en 1k

Vp1 s1 0 dc 0 sin(0 {emf} 28e9)
Rp1 s1 p1 50
Rp2 rfout 0 50

Xlna p1 rfout vcc 0 en urbix_lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vcc)

* The record holds one whole period, 13.5 to 23.5 ns. The same run without the carrier gives
* what the supply edges put on rfout by themselves, which the post takes off before it
* reads the carrier.
alterparam emf=0
reset
tran 2p 23.5n 13.4n 2p
wrdata bare.txt v(rfout) v(vcc)

alterparam emf=6.325m
reset
tran 2p 23.5n 13.4n 2p
wrdata square.txt v(rfout) v(vcc)
echo "amplitude = 6.325e-3" > supply_square.par
echo "frequency = 28e9" >> supply_square.par
echo "tone = 100e6" >> supply_square.par
.endc
.end
