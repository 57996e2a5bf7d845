Urbix noise figure at 28 GHz, noiseless 50 ohm source
.include spice/passives.spice
.include spice/urbix_lna.spice

Vsup vcc 0 {vdd}
Ven enin 0 {vdd}
Ren enin en 1k

* the ports' resistors are noiseless, so inoise is the amplifier's alone
Vp1 s1 0 dc 0 ac 1
Rp1 s1 p1 50 noisy=0
Rp2 p2 0 50 noisy=0

Xlna p1 p2 vcc 0 en urbix_lna

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
noise v(p2) vp1 lin 31 26.5e9 29.5e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
