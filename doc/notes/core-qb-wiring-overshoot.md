# Stage 1's wake-up overshoot from the Qref base's wiring

With R_C drawn over an n-well tied to vb1 (see the note Stage 1's companion resistor over the substrate), stage 1's current still overshoots by 19.4% at wake-up at tt, 24.4% at slow and 19.0% at fast on the extracted core (wakeup.ic1_overshoot_pct, `signoff run signoff/urbix.toml`), against 0.4% on the schematic and the 10% planned. Stage 2's overshoots by 0.8% or less. The extracted net xm1_qb carries 41 fF of wiring: 24.3 fF to vss, 6.2 fF to vb1 and the rest to other nets. Mirror 2's qb has as much, but its R_C is 21 ohm against mirror 1's 9 kohm.

The wakeup deck that signoff wrote at tt, run again in ngspice with one change to the extracted netlist each time, gives the cause (the first line is signoff's own run):

| Change to the extracted core | ic1_overshoot_pct |
|---|---|
| none | 19.4 |
| every capacitor from xm1_qb to a net other than vb1 moved onto vb1 | 0.94 |
| XCbyp of mirror 1 doubled to 0.6 pF | 22.1 |

So the wiring from qb to ground, behind R_C, is what holds the Qref base back, and a larger XCbyp does not help: the initial lag falls as C_qb/(C_byp + C_qb), but its recovery time rises as R_C (C_byp + C_qb), and their product R_C C_qb stays. We then measured where the 24 fF lie, from magic's extraction of layout variants (build/signoff/urbix_core/cells/urbix_core/flat.ext, node of the xm1_qb label): about 7 fF under the 93 um Metal3 run at y 82 um to the bypass cmim, 7 fF in the rise and the cmim's bottom plate, 4 fF in the Metal3 line from R_C at y 33 um, 4 fF in the Metal2 line up from the Qref pair, and 2 fF in the RF row. Guards on vb1 drawn under the whole route (Metal2 under both Metal3 runs, Metal1 under the Metal2 line) passed DRC and LVS but moved only 2 fF from vss, while they added 12 fF to vb1, so they were not kept.

What is left is to cut the route itself: the bypass cmim sits in the column beside stage 2's cascode-base cmim, 93 um from the Qref pair, because the lower bank has no room for it nearer. The overshoot stays open in signoff/pending (budget_wake_overshoot). The wakeup rows hold: wake-up in 10.0 to 14.3 ns and the gain 30 ns after en within 0.18 dB of its final value at the three corners.
