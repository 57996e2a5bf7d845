# Gate-line settling after power-up

Once the start-up pull-down lets go, only the diode's own conductance (about 10 uS at 1 uA) moves the gate line, whose capacitance is about 22 pF (10 pF of cmim, the output gates and the diode stack). The last part of the settling is therefore an exponential with a time constant near 2.5 us. The pull-down lets go at 61% of the replica's final current at slow, 40% at tt and 29% at fast, so the stage currents come within 1% of their final value 6.1 us after the start of a 1 us ramp at slow and 11.9 to 12.5 us at tt and fast (function bench, schematic). The same capacitance is what makes the gates follow vf at 50 MHz. Without the cmim the settling took 4.7 to 7.1 us, but the stage-1 current ripple under the supply tone rose from 0.38 to 0.59% to 0.44 to 0.65%, the stage-2 ripple at tt and fast more than doubled, and the Vbe ripple of Q3 rose to 0.12 to 0.14 mV, over its 0.1 mV budget (transient with the tone, schematic). We kept the cmim, so a bench that waits for the bias after a ramp must wait about 15 us.
