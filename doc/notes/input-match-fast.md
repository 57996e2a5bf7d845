# Input match at the fast corner

The first Lb and Le (0.3 nH and 60 pH) were tuned with an ideal bias and gave S11 of -9.4 dB at tt. With the real mirror, R_B at in1 and the wire loads in place, the sparams bench read -7.9 dB at the lower band edge at fast, because Re(Zin) had fallen to 21 ohm and the input turned capacitive below 27 GHz. We raised Le to 100 pH, which lifts omega_T Le, and Lb to 0.4 nH to take out the reactance. S11 is now -16 to -19 dB over the band at all three corners. The larger Lb loses more, and the noise figure at tt rose from 2.48 to 2.82 dB.
