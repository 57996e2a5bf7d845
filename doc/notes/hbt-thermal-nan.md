# NaN in the HBT thermal limiter

Every bench log printed "The temperature limiting function received NaN" once, before the first dynamic gmin stepping, and then about 180 vmax warnings from the rppd instances. The NaN comes from ngspice's temperature limiter in the VBIC model behind the kit's npn13G2 (npn13G2_NX_vbic, level 9), whose self-heating is on (selft=1, rth of 11.3 kK/W for one cell). The message names no instance and is printed once per run. With selft=0 on every npn13G2 it is gone, and with self-heating left on in a single instance (XQ1_1 of stage 1, XQ4_1 of stage 2 or XQr1 of a mirror) it is back, so any npn13G2 prints it and the first one that is evaluated does. The thermal node gets NaN while a cell is evaluated cut off, which happens in the first Newton iterations of the operating point because they start from 0 V on every node. A lone cell at tt prints it at Vbe = 0 V and not at 0.7 to 0.9 V. With the fast corner's models at 85 C it prints at every bias, and at slow (-40 C) never. The kit's ikp of zero (written .00E-04) and the 1 Gohm thermal leak are not the cause, since changing either leaves it. The vmax warnings are r3_cmc's check of the resistor body against vmax, which res_rppd leaves at its default of 9.9e9 V, so they flag wild intermediate iterates of the gmin stepping and not the solution. Neither moves a figure. We ran sparams and noise at tt, slow and fast a second time from their own converged operating point, given as .nodeset in scratch decks under build/ (same netlists, models and corners). Those runs print no NaN, no gmin stepping and no vmax warning, and every figure agrees with the plain run to 2e-6 dB or better (k_min 9.3858991 against 9.3858984 at tt). In power-down every HBT is off, so we ran the powerdown bench at tt and fast with self-heating off in every npn13G2. The NaN was gone and idd_ua, iref_ua and iref_ratio agreed with the plain run in every printed digit (3.389011 and 4.633095 uA). The cause lies in the kit's model and the solver's start, not in a circuit file, so the circuits are unchanged. The message should be read as noise in the logs, and a real thermal problem would still show as a figure or a failed operating point.
