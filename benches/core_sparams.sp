Urbix S-parameters on the drawn core, from two AC runs with 50 ohm ports
* The reference is not drawn and is no cell of the core's configuration, so this deck takes it
* from its schematic. Otherwise it is the shared sparams deck.
.include spice/passives.spice
.include spice/urbix_ref.spice
.include spice/urbix_lna.spice

* supply and enable
Vsup vcc 0 {vdd}
Ven enin 0 {vdd}
Ren enin en 1k

* 50 ohm ports, EMF 1 V on the driven one
Vp1 s1 0 dc 0 ac 1
Rp1 s1 p1 50
Vp2 s2 0 dc 0 ac 0
Rp2 s2 p2 50

Xlna p1 p2 vcc 0 en urbix_lna

.control
set wr_singlescale
set wr_vecnames
op
let ic1_ma = -1000*l.xlna.xshell.xld1.l1#branch
let ic2_ma = -1000*l.xlna.xshell.xld2.l1#branch
let idd_ma = -1000*i(vsup)
print ic1_ma ic2_ma idd_ma

ac lin 591 1e9 60e9
wrdata port1.txt v(p1) v(p2)

alter vp1 ac=0
alter vp2 ac=1
ac lin 591 1e9 60e9
wrdata port2.txt v(p1) v(p2)
.endc
.end
