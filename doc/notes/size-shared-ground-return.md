# Input match of stage 1 alone

With the pad, Cin, R_B, the capacitance at b1, C_mu and the loss of Le in its equations, stage 1 alone needs Le = 85 pH and Lb = 440 pH for 50 ohm at 28 GHz, while the top level uses 100 pH and 0.4 nH after tuning on the sparams bench. With the built values the equations gave 43 - j9 ohm against the bench's 52 + j5 ohm at tt. Two things were missing. Xlgnd carries stage 2's emitter current as well as stage 1's, and stage 2's is about five times larger and 163 degrees away in phase, so the 8 pH shared by both emitters acts in stage 1's input loop as a large negative reactance. A scratch deck with Cc cut gave 43 - j10 ohm, as the stage-1 equations do. The cells' collector-substrate capacitance (21 fF over the 18 cells of Q1) also sat between collector and emitter in the unit-cell tables, because the table deck tied the substrate to the emitter. `make tables` now gives that admittance on its own, and `make size` solves a nodal model of both stages at 28 GHz with the cells from the tables and every other part from the netlists. It agrees with the sparams bench at tt within 0.4 + j1.2 ohm and 0.06 dB of S21, and asks for Le = 110.6 pH and Lb = 390 pH. The schematic with those two values gives 49.7 - j0.9 ohm at 28 GHz (scratch deck, tt).
