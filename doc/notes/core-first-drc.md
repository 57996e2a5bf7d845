# First DRC of the drawn stages

The kit's deck found four kinds of error in the first drawing. Via stacks placed at half-grid positions (the emitter's centre is 7.5 nm below the cell origin) put every via and pad off the 5 nm grid, so every placement is now snapped to it. A one-column via stack on the substrate-tie columns left Metal2 to Metal4 pads of 0.14 um2, under M2.d, and now has two columns. The vcc pads of the load resistors sat 1.9 um from the collector strap (TM2.b), so their track moved up 0.1 um. The decoupling cmim's full-width connection made the vcc bus wider than 5 um along 55 um of the strap (TM2.bR), so each decoupling cmim is now joined through fingers of 25 um. A feed resistor's via pad came 1.6 um from a cmim plate (TM1.b), and its track moved down 0.1 um.
