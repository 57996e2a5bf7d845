# Qref wiring drawn on a substrate tie

After the emitter plate was changed, LVS reported o1 and gnd shorted. The stage function used one name for the Qref pair's centre and for the centre of each substrate-tie column, and the tie loop had overwritten it, so the Qref collector and base rises and the gnd drop were drawn at the right-hand tie, across the collector drop. The tie loop now has its own name, and LVS matches again.
