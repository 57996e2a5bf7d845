# Metal5 and TopMetal1 over their maximum density

The kit's density rules put Metal5 at 90.3% of the macro (M5.k allows 60%) and TopMetal1 at 82.8% (TM1.d allows 70%). Metal5 was one ground sheet over everything above the stage rows, and the cmims' plates covered most of the rest. A maximum can't be lowered by the chip's fill, so the macro has to meet it alone. The core also held 91,500 um2 of MIM, 52% of the kit's recommended total for a chip (MIM.gR).

The head's supply filter was the one large cmim with margin behind it: 80 pF, about 53,000 um2, while the supply tone moved S21 by 0.013 dB against 0.17 dB. It is now four 73 um cmims (32 pF, a pole near 33 MHz with R_f), two over the head and two beside the gate-line cmims, and the ground sheet is drawn only under the stages' cmim bank, with straps up to each cmim on vss above it. Metal5 is now 57.8%, TopMetal1 54.4% and MIM 59,524 um2, so two instances fit under MIM.gR (Metal density of the core, `make density`). Six substrate ties that sat under removed cmims, with no device near them, went with them.

The smaller filter passes more of the tone to vf. At tt the supply bench gave 0.029 dB of S21 change and -54.6 dBc sidebands (0.013 dB and -62.8 dBc before), and the stage currents' ripple rose to 0.61% and 0.46% (0.40% and 0.03% before). The specification's rows keep a wide margin, and the plan's ripple budgets, missed before at some corners, are missed at more of them; they stand in signoff/pending with their figures.
