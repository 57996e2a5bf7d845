# Emitter plate over the base strap

The first stage-1 emitter plate on TopMetal2 ran from the edge over the whole input row, so it lay above the TopMetal1 base strap along all 155 um of the array. Extraction put 18 fF between b1 and e1, in parallel with the input cells' own base-emitter capacitance. We now start the plate above the base strap and bring e1 to the edge with one 10 um finger below the Qref pair. b1 to e1 fell to 12 fF, most of which is the cells' own metal and the via stacks beside each base feed.
