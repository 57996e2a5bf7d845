# Operating point with en low at fast

With the project's stage files, the operating point with en low fails to converge at fast (ff, 1.6 V, 85 C). Gmin and source stepping fail and ngspice reports trouble in a stage-1 npn13G2 cell. In power-down the stage carries no current and the node between the input cells and the cascode floats, and the self-heating model stalls at zero current. The same point converges with `.options rshunt=1e12`, which adds 1 pA per volt at each node. Our mirror decks use that option. Decks that start from the en-low operating point need it too, or a start from a supply ramp.
