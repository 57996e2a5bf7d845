Urbix supply tone as a transient envelope: 50 and 100 mV at 50 MHz on vcc under a -40 dBm carrier at 28 GHz
.include spice/passives.spice
.include spice/urbix_lna.spice

.param tone=50m
.param emf=6.325m

* Tone and carrier run from the operating point, and the record is the 20 ns from 10 ns on.
* What is left by then of the tone's start-up in the filter node and the cascode bases
* (poles near 13 and 19 MHz) moves the sidebands by about 0.1 dB. Steps of 2 ps halve the
* run against 1 ps, which gave sidebands 0.3 dB (upper) and 0.1 dB (lower) lower at 50 mV and
* tt on the extracted core, and the same gain change and phase within 2%.
Vsup vcc 0 dc {vdd} sin({vdd} {tone} 50e6)
Ven enin 0 {vdd}
Ren enin en 1k

Vp1 s1 0 dc 0 sin(0 {emf} 28e9)
Rp1 s1 p1 50
Rp2 rfout 0 50

Xlna p1 rfout vcc 0 en urbix_lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout)
echo "amplitude = 6.325e-3" > supply_envelope.par
echo "frequency = 28e9" >> supply_envelope.par
echo "tone = 50e6" >> supply_envelope.par

foreach millivolts 50 100
  alterparam tone = {$millivolts}m
  reset
  tran 2p 30n 9.9n 2p
  wrdata envelope_{$millivolts}.txt v(rfout)
end
.endc
.end
