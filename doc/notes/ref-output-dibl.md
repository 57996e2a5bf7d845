# Reference output without a cascode

The first output was a plain copy of the NMOS diode (sg13_hv_nmos, W/L 40u/1u). Its drain sits at 0.5 to 1.2 V while the diode's own drain sits at its gate voltage, near 0.5 V, and drain-induced barrier lowering in the short channel made the output about 9% higher than the branch current at tt. A longer channel only helps slowly (still 2% from 0.5 to 1.2 V at L = 4u, which would make the multiplier device several thousand um2). We cascoded both the diode and the output from a line that sits a resistor drop above the diode gate, so the two bottom devices see the same drain voltage. The output now stays within 0.1% from 0.3 to 1.4 V.
