# Gate-line settling after power-up

Once the start-up pull-down lets go at about half the diode current, only the diode's own conductance (9 uS at 1 uA) moves the gate line, whose capacitance is 19 pF (10 pF of cmim and the output gates). The last part of the settling is therefore an exponential with a time constant near 2 us, and the stage currents come within 1% of their final value 6 to 8 us after a 1 us ramp at slow and 9.5 to 11.5 us at tt and fast. The same capacitance is what makes the gates follow vf at 50 MHz. Without the cmim the settling took 4.6 to 6.8 us, but the stage-current ripple under the supply tone rose from 0.45 to 0.65% to 0.57 to 0.78% for stage 1 and to 0.52% for stage 2, and the kick residue grew to as much as 4 mV. We kept the cmim, so a bench that waits for the bias after a ramp must wait about 15 us.
