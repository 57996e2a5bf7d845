# Gate-line start-up overshoot

The first start-up pull-down was an NMOS of W/L 0.5/1 um driven through an inverter whose trip point sat near 0.6 V, close to where the comparator node rests. At power-up it pulled the gate line about 0.17 V below its working level before the replica could stop it, so both stages ran at 165% of their current, and the diode then took 14 us to bring the line back. During a wake-up the same comparator half tripped as vf fell. We made the pull-down a weak device of 7 to 9 uA (now 0.3/8 um) and skewed the inverter (weak PMOS, strong NMOS) so it trips near 0.35 V. The line now stops at the replica threshold with no overshoot.
