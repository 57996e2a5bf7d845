# First Verilog-A model against its fit

The first model file was written before the fit's topology was settled, with no pad capacitance at rfin and the output tank directly at rfout. The fit's own response at tt gave 18.73 dB at 28 GHz, but the model simulated in ngspice gave 17.71 dB and an S11 of -11.1 dB against -15.6 dB, because the card's parameters described a network that the model did not contain.

The model now holds the shunt pad capacitance (cpin) and the series blocking capacitor (cb) ahead of the tank, and the model bench compares the simulated model with the transistors, never the fit's equations with them. A unit test checks that the card that the fit writes names exactly the parameters that the Verilog-A declares.
