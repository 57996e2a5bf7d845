# Gate-line kick at the enable edge

When the switches close, the output drains fall by 0.4 to 1 V and the outputs leave triode, and vf falls by 0.15 to 0.35 V as the filter starts to carry current. Through the outputs' gate-drain overlap, their channel charge and the line's capacitance to other nodes, this pulls the gate line so that Vsg rises by 25 to 37 mV with no cancellation (transient from the en-low operating point, schematic), and the 1 uA diode takes microseconds to restore it. A cmim from en alone could not follow the corners, because the kick grows by 40% from slow to fast while en's swing grows by 14%. The first cancellation drove a cmim and a PMOS dummy (source, drain and well together) from enf, an inverter output powered from vf. It held the three signed-off corners within 1 mV, but both parts grow with the supply faster than the kick, and at ss, 1.6 V and -40 C the stage currents sat 7 to 9% low from 30 ns on and the gain ended 0.77 dB under its final value (wakeup bench, schematic). We added a third part, a PMOS dummy whose source and drain swing with enf while its well stays at vf. Its channel charge follows Vov as the outputs' own does and hardly moves with the supply. The three were fitted together over the three corners and the five crossings of supply and temperature, and the gain 30 ns after en is now within 0.10 dB of its final value at all eight (wakeup bench, schematic). The reference's output capacitance takes charge from the line too, so the values were set with urbix_ref in place, and a change to the mirror outputs or to the reference's output stage calls for fitting them again.
