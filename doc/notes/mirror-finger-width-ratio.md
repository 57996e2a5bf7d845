# Mirror ratio lost to narrow-width effect

The first diode was one 1 um wide finger and the 800:1 I_ref output was 40 fingers of 20 um at the same length. The lv PMOS threshold depends on finger width, and the output carried only 540 times the diode current at tt instead of 800. We built every output from the diode's own unit, 0.5 um wide and 1 um long, and set the ratio by the finger count. The ratio then held within 2% at every corner, the remainder being the drain-voltage difference between diode and output. To cut the finger count, the diode is now 22 units of 11/1 um in series and every output is made of the same units in parallel, so an output of N units carries 22 N times the reference. Against its value at tt the ratio is 3.0% higher at slow and 1.7% lower at fast (operating point, schematic), because the stack has no channel-length modulation of its own while the outputs' own grows in the cold.
