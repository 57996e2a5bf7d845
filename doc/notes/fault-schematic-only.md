# A planted fault that the extracted core hid

Once signoff/urbix.toml gave urbix_core its layout, the planted I_pu switch fault stopped failing anything: its patch put XMswp's gate on en in the mirror netlist only, and every bench now simulates the core as extracted from the layout, so the patched netlist was never simulated and CI failed on a fault with no catch. The patch now moves the gate in the layout script as well, onto the en track (which it extends to reach mirror 2's switch), and the fault's build step is `make layout`. LVS still matches, since both sides moved, and the sparams bench at tt reads stage currents near 0.2 uA and S21 of -48 dB, so spec:s21_band fails as it should (`signoff run signoff/urbix.toml --only faults`).
