Urbix whole circuit from a supply ramp, then a -40 dBm carrier at 28 GHz
.include spice/passives.spice
.include spice/urbix_lna.spice

.param tramp=1u tcarrier=20u
.param emf=6.325m

* supply ramp with en following it
Vsup vcc 0 pwl(0 0 {tramp} {vdd})
Ven enin 0 pwl(0 0 {tramp} {vdd})
Ren enin en 1k

* -40 dBm available from the 50 ohm source, starting once the bias has settled
Vp1 s1 0 sin(0 {emf} 28e9 {tcarrier})
Rp1 s1 p1 50
Rp2 rfout 0 50

Xlna p1 rfout vcc 0 en urbix_lna

* Breakpoints every 0.5 ps from the carrier's start hold the step there and nowhere else,
* because a global step limit would cost millions of steps in the supply ramp.
Vstep guide 0 pwl(0 0 {tcarrier} 0 {tcarrier+0.5p} 1m {tcarrier+1p} 0) r={tcarrier}
Rstep guide 0 1k

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vcc) vsup#branch l.xlna.xshell.xld1.l1#branch l.xlna.xshell.xld2.l1#branch
tran 10n 20.0015u 0

* settle check: both stage currents within 1% over the last 4 us before the carrier
let ic1 = -l.xlna.xshell.xld1.l1#branch
let ic2 = -l.xlna.xshell.xld2.l1#branch
meas tran ic1_a find ic1 at=16u
meas tran ic1_b find ic1 at=18u
meas tran ic1_c find ic1 at=19.999u
meas tran ic2_a find ic2 at=16u
meas tran ic2_b find ic2 at=18u
meas tran ic2_c find ic2 at=19.999u
let drift1 = max(abs(ic1_c - ic1_a), abs(ic1_c - ic1_b))/ic1_c
let drift2 = max(abs(ic2_c - ic2_a), abs(ic2_c - ic2_b))/ic2_c
let ic1_ma = 1000*ic1_c
let ic2_ma = 1000*ic2_c
print ic1_ma ic2_ma drift1 drift2

if drift1 > 0.01 or drift2 > 0.01 or ic1_c < 1e-4 or ic2_c < 1e-4
  echo "error: stage currents not settled before the carrier, no figure"
else
  let supply_power = -v(vcc)*vsup#branch
  meas tran power_avg avg supply_power from=20u to=20.0015u
  let power_mw = 1000*power_avg
  print power_mw
  * the first 0.5 ns of the carrier is the input network's own transient
  wrdata function.txt v(rfout) ic1 ic2
  echo "amplitude = 6.325e-3" > function.par
  echo "frequency = 28e9" >> function.par
  echo "start = 20.0005e-6" >> function.par
  echo "settled = 19.999e-6" >> function.par
end
.endc
.end
