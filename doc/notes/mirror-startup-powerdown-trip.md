# Start-up comparator tripping in power-down

The threshold sink of the gate-line start-up had its gate on vf. In power-down no current flows through the filter resistor, so vf rises to vcc, the sink's current grew by about 70%, and at slow it matched the replica of the 0.76 uA diode current. The pull-down then held the gate line lower than the reference alone would. We moved the sink's gate to vcc, which is the same in power-down and in operation. A sink on vcc still grows with the supply, and at 1.6 V and -40 C in power-down it reached 95% of the replica's current, in the first cut as well. It is now cascoded and sized so that it stays at 82% or less of the replica's current in power-down at every corner and crossing (operating point, schematic).
