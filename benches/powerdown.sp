Urbix supply current in power-down after a supply ramp, reference included
.include spice/passives.spice
.include spice/urbix_lna.spice

.param from_ic=0
.options method=gear reltol=1e-4 rshunt=1e12

* supply ramped from 0 V, or held at vdd for the start from the working state
Vsup vcc 0 pwl(0 {vdd*from_ic} 3u {vdd})
Ven en 0 0

* amplifier with its reference, iref read between them
Xshell rfin rfout vcc 0 in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc urbix_shell
Xcore rfin rfout in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc en iref urbix_core
Viref iref iref_ref 0
Xref vccc iref_ref gndc urbix_ref
Rin rfin 0 50
Rout rfout 0 50

* reference gate lines above their working levels, so the loop settles from above
.ic v(xref.ngate)={0.75*from_ic} v(xref.cascode)={1.0*from_ic} v(xref.pgate)={(vdd-1.0)*from_ic} v(xref.start)={vdd*from_ic}

.control
save i(vsup) i(viref)

* from a supply ramp
tran 5n 15u 0 20n
meas tran idd avg i(vsup) from=13u to=15u
meas tran ramp_iref avg i(viref) from=13u to=15u

* from the working state
alterparam from_ic=1
reset
tran 5n 15u 0 20n
meas tran held_iref avg i(viref) from=13u to=15u

let iref_ratio = tran1.ramp_iref / held_iref
let iref_ua = tran1.ramp_iref * 1e6
print iref_ratio iref_ua
if iref_ratio < 0.95 or iref_ratio > 1.05
  echo "error: the reference is not running in power-down, no figure"
else
  let idd_ua = -tran1.idd * 1e6
  print idd_ua
end
.endc
.end
