# Working-state start below the working point

The first startup testbench set the gate lines by `.ic` to their typical working levels. At slow the NMOS gate line works near 0.62 V, so 0.50 V left the loop under 10 nA, and it was still creeping at 38 nA after 20 us, which read as a failed start. The testbench now sets the gate lines above their working levels at every corner (NMOS gate 0.75 V, cascode line 1.0 V, PMOS gate 1.0 V below the supply, start-up off), so the loop settles down onto the working point within a few hundred ns.
