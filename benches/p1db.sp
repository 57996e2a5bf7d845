Urbix input P1dB at 28 GHz from a power sweep
.include spice/passives.spice
.include spice/urbix_lna.spice

.param emf=6.325m

Vsup vcc 0 {vdd}
Ven enin 0 {vdd}
Ren enin en 1k

* carrier from a 50 ohm source, available power set by the EMF
Vp1 s1 0 dc 0 sin(0 {emf} 28e9)
Rp1 s1 p1 50
Rp2 rfout 0 50

Xlna p1 rfout vcc 0 en urbix_lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout)
echo "frequency = 28e9" > p1db.par

* Each point runs 20 ns from the operating point, so that the bias loops have settled to
* the carrier's rectified current, and keeps the last 2 ns.
* Points are named by their input power below 0 dBm, because a name can't hold a minus sign.
foreach below 40 30 26 24 22 21 20 19 18 17 16 14
  let emf_point = sqrt(8*50*1e-3*10^(-$below/10))
  alterparam emf = $&emf_point
  reset
  tran 1p 20n 18n 1p
  wrdata p1db_{$below}.txt v(rfout)
  echo "emf_$below = $&emf_point" >> p1db.par
end
.endc
.end
