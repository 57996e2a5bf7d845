# Ripple on the cascode bases

No bench printed the cascode bases' voltage until the supply bench took both nets (xs1_cb1 and xs2_cb2 on the extracted core) into its transient. Under the 50 mV, 50 MHz tone they move by 18.0 mV (stage 1) and 15.8 mV (stage 2) at tt, and by up to 19.4 mV at fast, against the 10 mV that the plan budgets.

Each base is fed from vcc through R_cas, 1 kohm of rsil, and held by 8.2 pF of cmim, which puts the pole near 19 MHz. At 50 MHz that passes about a third of the tone, which is what the bench reads. Meeting 10 mV would take about twice the RC (a pole near 10 MHz), so more cmim beside the cascode rows or a larger R_cas with its larger drop from the cascodes' base current. We made no change, because the gain barely follows the cascode bases (supply.s21_ripple_db is 0.010 to 0.017 dB against 0.17 dB), and a larger cmim would have to be drawn and extracted again. The budget stays open in signoff/pending.

The MIM cut for the macro's metal density (Metal5 and TopMetal1 over their maximum density) left no room for more cmim, so R_cas went from 1 to 2 kohm instead, 141 um of rsil at its least width (0.5 um) in the same track. Its drop from the cascodes' base current is about 10 mV more. The supply bench on the extracted core (`make corners`) now gives 9.7, 9.7 and 10.5 mV (stage 1) and 8.4, 8.4 and 9.1 mV (stage 2) at tt, slow and fast, and up to 15.2 mV at ff, 1.6 V, -40 C and at ss with both passives at bcs, where the cmim is smallest. The budget is met at tt and slow and stays open in signoff/pending for the rest.
