# Companion resistor body capacitance

When XRc moved from 34 squares of rppd to 1268 squares of rsil (0.5 um wide), the stage-1 current overshot by 28% at wake-up at ff, 1.6 V and -40 C and was still 7% high 27 ns after the edge (transient from the en-low operating point, schematic). The rsil body has about 30 fF to the substrate at the qb end. At the en edge the bias node steps from 0 to Vbe, and that capacitance against XCbyp held qb back, so Qref caught qc late and the bias node ran high. We draw XRc over an n-well tied to the bias node (its third terminal is bias), so its body capacitance moves with the node it hangs on. A second fault showed at ss, 1.4 V and 85 C, where XRc is 12 kohm: with XCbyp at 1 pF its drop took three 13 ns time constants to build up after wake-up and left stage 1 5.8% low 30 ns after en. XCbyp is now 0.3 pF, which still bypasses XRc at the loop's crossover.
