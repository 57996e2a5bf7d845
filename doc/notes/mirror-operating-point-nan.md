# Operating point lost to a NaN

With the reworked mirror the supply bench failed at fast: the transient's operating point ended with every node at NaN after dynamic gmin, true gmin and source stepping had all failed. The first Newton step from zero prints "The temperature limiting function received NaN" in every deck of this amplifier, the first cut included, because VBIC's self-heating node takes a step it cannot limit while every junction still sits at zero. Whether the stepping methods recover from there depends on the whole netlist in a way we could not tie to one device. A 1% change of one resistor, a node set or another follower size each made the failing case converge, and in our own operating-point decks over the three processes, 1.4 to 1.6 V and -40 to 85 C about one point in 150 failed, always at 1.6 V, against none in about 450 for the first-cut mirror. No change to the mirror removed the failures as a class. The sizes as committed pass every bench at the three corners and the wakeup bench at the five crossings, but an edit anywhere in the core can bring the failure back at some corner, and a bench that stops on a NaN operating point should be read as this fault before the circuit is blamed.
