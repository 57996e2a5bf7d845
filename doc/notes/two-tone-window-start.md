# Window of the two_tone bench

The two_tone bench first wrote each level from 18 ns to 22 ns and read the last 4 ns. ngspice wrote its first point 0.28 ps after 18 ns, so the record was shorter than the window and the post stopped with "the record ... is shorter than 4e-09 s". The deck now writes from 17.9 ns, and the post still reads exactly the last 4 ns.
