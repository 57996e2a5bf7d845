# Stage 1's companion resistor over the substrate

On the extracted core, stage 1's current overshoots by 61% at wake-up at tt (wakeup.ic1_overshoot_pct), against 18% on the schematic and the 10% planned, while stage 2's overshoots by 1%. Mirror 1's R_C is 634 um of rsil, and the core's netlist gives its third terminal to vss, so its body capacitance to the substrate holds the Qref base back while the bias node rises. With that terminal on the bias node, as the mirror's own latest revision has it, the schematic's overshoot falls to 0.4% at tt. A test cell shows that an rsil drawn over an n-well extracts with the well as its third terminal and matches a schematic that says so, so R_C can be drawn that way, on an n-well tied to vb1 by an ntap1. Taking the 30 fF of wiring between qc1 and vb1 out of the extracted netlist left the overshoot at 60%, so the wiring is not the cause. Both mirrors' R_C now lie on such a well and the netlist gives them the bias node as third terminal. On the extracted core the overshoot fell to 19.4% at tt (24.4% at slow, 19.0% at fast, `signoff run signoff/urbix.toml`), and what is left has another cause, in the note on stage 1's wake-up overshoot from the Qref base's wiring.
