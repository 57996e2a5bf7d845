# Power above 16 mW in mismatch samples

`make mismatch` drew 20 fixed-seed samples of the function bench at tt on the schematic, and 3 of them drew more than the specification's 16 mW (13.35 to 17.40 mW, sigma 0.92 mW around 14.82 mW). The stage currents spread by 11.3% (stage 2) and 6.1% (stage 1) of their nominal, one sigma, in the sparams samples of the same run. Each stage current is a copy of its two-cell Qref and of the one diode unit that every mirror output copies, and the kit draws a 10% area sigma on each npn13G2 instance, so the nominal sat only 1.3 sigma under the limit. The fix is the one the second revision plans, a nominal near 13.5 mW at tt, and this table is the check to run again once it is built.
