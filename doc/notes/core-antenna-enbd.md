# Antenna ratio on the release-delay inverter

The kit's antenna rules (run_drc.py with --antenna_only) failed Ant.b on net enbd: the gates of XMdn1 and XMdp1 (0.195 um2 together) see XCq's TopMetal1 plate and the Metal4 route from XRq's end up the right edge, a cumulative ratio of 4587 against 200. XRq is the only other device on enbd, and a resistor's poly is no diffusion, so nothing drains the charge while the top metals are etched. `signoff` does not run the antenna rules, and the core had passed its DRC.

The first fix was the kit's antenna diode (dantenna, 0.78 by 0.78 um, from vss to enbd), which passed the antenna rules, DRC and LVS. The wakeup bench then stopped at tt with "Timestep too small" on mirror 1's Qref, 18 ns after en rose, on the schematic as well as on the extracted core, while the same netlists without the diode ran through with identical waveforms up to that time. The kit's dantenna model carries a 0.7 us transit time and series resistances of 0.2 to 1.7 Mohm, which is probably what stalls the step control.

The diode is now the drain of an NMOS held off (XMant, 3 by 2 um, gate, source and body on vss), whose junction the PSP model handles like every other drain. Its gate is on vss, which carries the whole ground sheet, so it is 6 um2: a 1 by 0.5 um device failed Ant.e itself at a ratio of 113,000 against 20,000. `make antenna` now reports no violation. Power-down current at fast is 4.97 uA with it (5.01 uA before), and the wakeup bench at tt runs through (12.7 ns).
