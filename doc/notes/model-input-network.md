# Input network of the model

The first fit took the input impedance (from S11 on the transistors, extracted core at tt) as a plain series R, L and C, and the least-squares solve returned a negative 1/C. The columns of that solve were the angular frequency and its inverse, eleven and more orders apart, so the solution was numerically meaningless. Even with the columns scaled to f/28 GHz and its inverse, a series R, L and C alone cannot follow the input from 24 to 32 GHz, because the pad and the core's input wiring sit in shunt ahead of Lb and turn the real part from 31 to 52 ohm across that range.

We now scale both columns to f/28 GHz and fit a shunt pad capacitance ahead of the series branch. The capacitance is found by a scan, and for each trial value the series branch is again linear. At tt this gives 43 fF in shunt and a series branch of 31.6 ohm, 0.375 nH and 109 fF, and the model's S11 follows the transistors' within 0.7 dB from 24 to 32 GHz. The output needed the same treatment with a series blocking capacitor (257 fF) ahead of a parallel tank.
