# Cascode bases far from their capacitors

The first floorplan fed the stage-1 cascode bases from two TopMetal1 rises, at the left end and in the middle of the row, because the decoupling cmim sat above the right half. The right-hand cascodes were then up to 74 um along the base bar from a capacitor, and stage 2's outer pair 33 to 40 um, far beyond the 20 um that keeps the cascode's emitter resistance positive near 60 GHz. We moved the decoupling cmims beside the collector drops and rfin, put both cascode-base capacitors of each stage directly above its cascode row, and added rises in the gaps between cascode cells (1.64 um wide there, to keep TM1.b to the collector pads). No cascode is now more than 18 um along the bar from a rise, and each rise is about 17 um long.
