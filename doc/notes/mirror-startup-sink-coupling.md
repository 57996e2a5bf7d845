# Supply tone through the start-up sink

Widening the start-up's threshold sink from 0.15/35 to 0.3/80 um, with its gate still on vcc, changed the supply bench's ripples at every corner: Q3's Vbe ripple rose from 0.052 to 0.102 mV at slow, over its 0.1 mV budget, and the stage-2 current ripple doubled, while the stage-1 ripple fell by a quarter (transient with the tone, schematic). The sink works in triode, so its gate couples the 50 mV tone on vcc into the comparator node su. The eleven replica units in triode then carry that ripple onto the gate line through their gate capacitance. We put a short NMOS cascode with its gate on vf between su and the sink. Vsg ripple fell to about half of its value with the narrow sink, and Q3's Vbe ripple to 0.07 mV or less.
