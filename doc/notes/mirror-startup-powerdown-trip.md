# Start-up comparator tripping in power-down

The threshold sink of the gate-line start-up had its gate on vf. In power-down no current flows through the filter resistor, so vf rises to vcc, the sink's current grew by about 70%, and at slow it matched the replica of the 0.76 uA diode current. The pull-down then held the gate line lower than the reference alone would. We moved the sink's gate to vcc, which is the same in power-down and in operation. It now sinks 1.00 to 1.05 uA at every corner against a replica that carries twice the diode current (operating point, schematic).
