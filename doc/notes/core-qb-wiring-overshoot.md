# Stage 1's wake-up overshoot from the Qref base's wiring

With R_C drawn over an n-well tied to vb1 (see the note Stage 1's companion resistor over the substrate), stage 1's current still overshot by 19.4% at wake-up at tt, 24.4% at slow and 19.0% at fast on the extracted core (wakeup.ic1_overshoot_pct, `signoff run signoff/urbix.toml`), against 0.4% on the schematic and the 10% planned. Stage 2's overshot by 0.8% or less. The extracted net xm1_qb carried 41 fF of wiring: 24.3 fF to vss, 6.2 fF to vb1 and the rest to other nets. Mirror 2's qb has as much, but its R_C is 21 ohm against mirror 1's 9 kohm.

The wakeup deck that signoff wrote at tt, run again in ngspice with one change to the extracted netlist each time, gives the cause (the first line is signoff's own run):

| Change to the extracted core | ic1_overshoot_pct |
|---|---|
| none | 19.4 |
| every capacitor from xm1_qb to a net other than vb1 moved onto vb1 | 0.94 |
| the same, but 13 of those 35 fF left where they were | 5.8 |
| XCbyp of mirror 1 doubled to 0.6 pF | 22.1 |

So the wiring from qb to ground, behind R_C, holds the Qref base back, and a larger XCbyp does not help: the initial lag falls as C_qb/(C_byp + C_qb), but its recovery time rises as R_C (C_byp + C_qb), and their product R_C C_qb stays.

We then measured where the 24 fF to vss lay, from magic's extraction of layout variants with one piece of the route left out (the node of the xm1_qb label in flat.ext): about 7 fF under the 93 um Metal3 run at y 82 um to the bypass cmim in the column beside stage 2, 7 fF in the rise and that cmim's bottom plate, 4 fF in the Metal3 line from R_C at y 33 um, 4 fF in the Metal2 line up from the Qref pair and 2 fF in the RF row. Two kinds of guard on vb1 passed DRC and LVS but barely moved it in the extraction, so neither was kept: Metal2 under both Metal3 runs with Metal1 under the Metal2 line moved 2 fF (and added 12 fF to vb1), and an arm of R_C's n-well under the Metal3 line and the Metal2 line moved 1.3 fF.

What was kept cuts the route. Stage 1's second cascode-base cmim is 40.4 um tall instead of 56.6 um (8.2 pF in all instead of 9.6 pF), and mirror 1's bypass cmim sits in the room this leaves, over the Qref pair, so the 93 um run and the rise are gone. The cmim's bottom plate is on the bias node and its top plate on qb in both mirrors, so the plate's own capacitance to the substrate hangs on vb1. xm1_qb now carries 18 fF to nets other than vb1 (13.6 fF to vss). With the layout as committed, `signoff sim signoff/urbix.toml wakeup` gave 9.7% at tt and 13.2% at slow, with the wake-up in 12.0 and 14.5 ns. The overshoot at slow still misses the 10% planned and stays open in signoff/pending (budget_wake_overshoot). The wakeup rows hold at every corner.
