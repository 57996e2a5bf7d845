# Supply bench's operating point at ss, 1.4 V and 85 C

The supply bench finds the test currents at the Qref collectors that reproduce the transient's stage currents, by Newton steps, and runs an operating point and an AC point at each. Every operating point started cold after `reset`. On the core as now drawn, at ss, 1.4 V and 85 C (`make corners`), the second point of the second Newton step failed: gmin stepping, source stepping and ngspice's transient operating point all gave up, with NaN from the HBT thermal limiter in one npn13G2 (note: NaN in the HBT thermal limiter). The same deck with the core's extraction from before the Qref collector bar was shortened failed at the same point, so the capacitances are not the cause. They changed the transient's currents a little, and with them the test currents at which the cold start fails.

Fix: the bench runs the operating point without test currents first (tone off, as in every AC point) and gives its node voltages to every later operating point as .nodeset lines. At ss, 1.4 V and 85 C all 8 points of that Newton step then converged, and the bench printed a sideband of -49.9 dBc and a gain change of 0.048 dB (`signoff sim` with the crossings' configuration). At tt its figures moved by less than 1e-5 dB from the run without the start (0.029041 against 0.029045 dB and -54.5625 against -54.563 dBc).
