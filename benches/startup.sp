urbix_ref start-up from a supply ramp against a start from the working state
.include spice/passives.spice
.include spice/urbix_lna.spice

.param from_ic=0
.options method=gear reltol=1e-4 rshunt=1e12

* supply and en, ramped from 0 V unless started by .ic
Vsupply source 0 PWL(0 {vdd*from_ic} 3u {vdd})
Rsupply source vcc 10
Ven en 0 PWL(0 {vdd*from_ic} 3u {vdd})

* whole amplifier powering up, iref read between the reference and the core
Xshell rfin rfout vcc 0 in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc urbix_shell
Xcore rfin rfout in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc en iref urbix_core
Vreference vccc reference_vcc 0
Xref reference_vcc iref_ref gndc urbix_ref
Viref iref iref_ref 0
Rin rfin 0 50
Rout rfout 0 50

* The working-state start puts the gate lines above their working levels at every corner,
* so the loop settles from above and never passes near the zero-current state.
.ic v(xref.ngate)={0.75*from_ic} v(xref.cascode)={1.0*from_ic} v(xref.pgate)={(vdd-1.0)*from_ic} v(xref.start)={vdd*from_ic}

.control
set num_threads=1
save i(viref) i(vreference) @n.xref.xm8.nsg13_hv_pmos[ids] @n.xref.xm10.nsg13_hv_nmos[ids]

* start from a supply ramp
tran 5n 15u 0 20n
meas tran ramp_iref avg i(viref) from=13u to=15u
meas tran ramp_supply avg i(vreference) from=13u to=15u
let startup = abs(@n.xref.xm8.nsg13_hv_pmos[ids]) + abs(@n.xref.xm10.nsg13_hv_nmos[ids])
meas tran ramp_startup avg startup from=13u to=15u

* start from the working state
alterparam from_ic=1
reset
tran 5n 15u 0 20n
meas tran held_iref avg i(viref) from=13u to=15u

let iref_ratio = tran1.ramp_iref / held_iref
let iref_ua = tran1.ramp_iref * 1e6
let iref_ic_ua = held_iref * 1e6
let startup_ua = tran1.ramp_startup * 1e6
let ref_supply_ua = tran1.ramp_supply * 1e6
echo "iref_ratio = $&iref_ratio"
echo "iref_ua = $&iref_ua"
echo "iref_ic_ua = $&iref_ic_ua"
echo "startup_ua = $&startup_ua"
echo "ref_supply_ua = $&ref_supply_ua"
.endc

.end
