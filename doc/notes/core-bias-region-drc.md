# First DRC of the bias region

The kit's deck (without density) found seven other kinds of error in the first drawing of the head and mirrors. The poly bar that joins a multi-finger gate ended at the outer gates, so on 0.13 to 0.25 um gates the outer contacts stuck out of it (Cnt.d, Cnt.g); the bar now runs 0.16 um past the outer contacts. Holes cut in the ground sheet 0.18 um apart left slivers of Metal5 (M5.a), which an opening of the sheet now removes. Two via stacks drawn 10 nm apart for one bias wire merged into oversized vias (V2.a, V3.a); both are drawn at the switch's strip. Pads on the 0.15 um wide devices were under the Metal1 area rule (M1.d) and get a 0.3 by 0.34 um pad. A Via2 on an odd-numbered drain strip sat on a Metal2 pad with no bar (M2.d), and the vf vias now stop at the last source strip. The charge-cancelling dummy's far end was 21 um from its well tie (LU.a), so a tie was added under it. The ground sheet to the right of the release-delay cmim was over 30 um wide with no cmim on it (Slt.c.M5), and is cut back to 4 um beside the cmim.
