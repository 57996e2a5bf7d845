# Start-up devices at 0.3 um width

The start-up's threshold sink, its inverter's PMOS and the pull-down were 0.15 um wide, under the 0.3 um that the kit's PCells draw. Widened to 0.3 um at the same W/L (sink 0.3/80, PMOS 0.3/1, pull-down 0.3/4.5 um), the stage currents overshot to 118% at slow after the release and took 11.5 us to settle within 1% (supply ramp with en following, schematic). The larger gates load the comparator nodes, so the comparator answered later and the pull-down ran on past the point where the replica should have stopped it, as in the first start-up. We weakened the pull-down to 0.3/8 um (7 to 9 uA), which lets the line stop at the threshold again. The sink is now 0.3/90 um behind a cascode (see Supply tone through the start-up sink and Start-up comparator tripping in power-down).
