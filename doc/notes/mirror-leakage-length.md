# Switch leakage and channel length

At fast (85 C) the switches and clamps leaked 0.6 uA in power-down, mostly the 40 um PMOS I_pu switches at the minimum length. Lengthening every switch to 0.2 um made it worse, about 0.8 uA, because the lv NMOS has a reverse short-channel effect. At 85 C it leaks 3.3 nA/um at 0.13 um, 9 nA/um at 0.2 um and 20 nA/um at 0.5 um. The lv PMOS behaves the other way (4.3, 0.86 and 0.3 nA/um). We kept the NMOS switch and clamps at 0.13 um and gave the PMOS switch 0.2 um, which brings the leakage of the head and both mirrors to about 0.3 uA.
