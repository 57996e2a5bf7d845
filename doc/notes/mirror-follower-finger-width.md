# Follower fingers wider than 12 um

To bring the follower from 300 fingers down to a few dozen, we first drew the same 3 mm of width as 48 fingers of 62.5 um. qc fell from 0.49 to 0.24 V at tt and the Qref cells went into saturation (operating point, schematic). The kit's PSP card for sg13_lv_pmos gives wide fingers far more Vsg in weak inversion: at 0.1 uA per um and L = 0.25 um, tt, a finger needs 0.331 V at 10 or 12 um, 0.377 V at 20 um and 0.576 V at 60 um. We keep every MOS finger at 12 um or less. The follower is now 60 and 44 fingers of 12 um, which costs about 50 mV of Vsg at slow against the old 300 and 200 fingers of 10 um, so qc sits at 0.42 V there instead of 0.46 V.
