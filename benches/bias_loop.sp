Urbix beta-helper loops: current into each Qref collector against the stage current
.include spice/passives.spice
.include spice/urbix_lna.spice

Vsup vcc 0 {vdd}
Ven en 0 {vdd}
Rin rfin 0 50
Rout rfout 0 50

Xshell rfin rfout vcc 0 in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc urbix_shell
Xcore rfin rfout in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc en iref urbix_core
Xref vccc iref gndc urbix_ref

* test currents beside I_ref; the kick is 5% of I_ref for 2 ns
Iq1 0 xcore.xm1.qc dc 0 ac 0 pulse(0 {kick1} 5n 50p 50p 2n 1)
Iq2 0 xcore.xm2.qc dc 0 ac 0 pulse(0 {kick2} 5n 50p 50p 2n 1)
.param kick1=25u kick2=50u

.control
save l.xshell.xld1.l1#branch l.xshell.xld2.l1#branch

* closed-loop response over its DC value, the mirror ratio
alter iq1 ac=1
ac dec 50 10k 5g
let h1 = abs(l.xshell.xld1.l1#branch)
let ratio1 = h1[0]
let peaking1_db = 20*log10(vecmax(h1)/h1[0])
print ratio1 peaking1_db

alter iq1 ac=0
alter iq2 ac=1
ac dec 50 10k 5g
let h2 = abs(l.xshell.xld2.l1#branch)
let ratio2 = h2[0]
let peaking2_db = 20*log10(vecmax(h2)/h2[0])
print ratio2 peaking2_db

* kick: the deviation 40 ns after it must be under 1% of its peak
tran 10p 60n 0 20p
let ic1 = -l.xshell.xld1.l1#branch
let ic2 = -l.xshell.xld2.l1#branch
meas tran ic1_dc find ic1 at=4.9n
meas tran ic2_dc find ic2 at=4.9n
let dev1 = abs(ic1 - ic1_dc)
let dev2 = abs(ic2 - ic2_dc)
meas tran dev1_peak max dev1 from=5n to=20n
meas tran dev1_late max dev1 from=47n to=60n
meas tran dev2_peak max dev2 from=5n to=20n
meas tran dev2_late max dev2 from=47n to=60n
let ring1 = dev1_late/dev1_peak
let ring2 = dev2_late/dev2_peak
print ring1 ring2
if ring1 > 0.01 or ring2 > 0.01
  echo "error: a kick at a Qref collector does not ring down, no figure"
else
  let peaking_db = ac1.peaking1_db
  if ac2.peaking2_db > ac1.peaking1_db
    let peaking_db = ac2.peaking2_db
  end
  print peaking_db
end
.endc
.end
