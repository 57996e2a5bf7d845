Urbix input IP3 at 28 GHz from two tones
.include spice/passives.spice
.include spice/urbix_lna.spice

.param emf=11.25m

Vsup vcc 0 {vdd}
Ven enin 0 {vdd}
Ren enin en 1k

* two tones of equal available power in series behind one 50 ohm source resistor
Vt1 s1 0 dc 0 sin(0 {emf} 27.75e9)
Vt2 s2 s1 dc 0 sin(0 {emf} 28.25e9)
Rp1 s2 p1 50
Rp2 rfout 0 50

Xlna p1 rfout vcc 0 en urbix_lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout)
echo "low = 27.75e9" > two_tone.par
echo "high = 28.25e9" >> two_tone.par
echo "window = 4e-9" >> two_tone.par

* Both tones and both third-order products lie on a 250 MHz grid, so 4 ns is the shortest
* window that holds whole periods of all four. Each level runs 22 ns from the operating
* point, so that the bias loops settle to the rectified current as in the p1db bench, and
* keeps the last 4.1 ns, because the first point written may fall just after the start given.
* Levels are named by their power a tone below 0 dBm.
foreach below 35 30 25
  let emf_point = sqrt(8*50*1e-3*10^(-$below/10))
  alterparam emf = $&emf_point
  reset
  tran 1p 22n 17.9n 1p
  wrdata two_tone_{$below}.txt v(rfout)
  echo "emf_$below = $&emf_point" >> two_tone.par
end
.endc
.end
