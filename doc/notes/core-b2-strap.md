# Stage 2's base strap cut off from Cc

The first LVS of the whole core reported b2 without Cc's bottom plate and one base, and a stray net holding stage 2's bases. When b1 moved to the middle of stage 1's row, the base strap of both stages was made to start at the first input cell, which left stage 2's strap 26 um short of Cc's bottom plate at x 219.4, where b2 is. The stage function takes the strap's start again, and stage 2 passes Cc's edge.
