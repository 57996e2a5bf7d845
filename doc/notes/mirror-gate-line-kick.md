# Gate-line kick at the enable edge

When the switches close, each output's drain falls by about 1 V and vf falls by 0.2 to 0.4 V as the filter starts to carry current. Through the outputs' gate-drain overlap and the line's capacitance to other nodes, this pulled the gate line so that Vsg rose by 25 to 30 mV, and the 1 uA diode takes microseconds to restore it, so the stage currents sat 25 to 45% high after the wake-up. A cmim from en alone could not follow the corners, because the kick grows by 40% from slow to fast while en's swing grows by 14%. We drive a cmim and a PMOS dummy (source, drain and well together) from enf, an inverter output powered from vf. The dummy's channel charge grows at fast like the outputs' own, and the pair leaves less than 1 mV after 30 ns at every corner. The reference's output capacitance takes charge from the line too, so the values were set with urbix_ref in place. With an ideal stand-in for the reference the residue is 2 to 4 mV.
