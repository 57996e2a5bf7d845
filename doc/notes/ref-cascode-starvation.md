# Reference loop starved by a cascode

With a cascode on the wide multiplier device as well, gated from the same resistor-biased cascode line, the loop gain falls below one at low current. The cascode line sits only I times 300 kohm above the NMOS gate line, so at tens of nA both cascodes pinch their bottom devices into triode, and the zero-current state gains a basin that the start-up branch must push the loop out of. With the first, weak start-up injector a ramp at slow left the gate line creeping up from 0.46 V for several microseconds. We removed the multiplier's cascode and kept the one on the diode side, which raises the loop gain at low current, so any current at all grows. The cost is about 0.5% of current for each 0.1 V of supply.
