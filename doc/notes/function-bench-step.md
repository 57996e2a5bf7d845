# Time step of the function bench

The first function deck ran `tran 1p` over the whole supply ramp, and ngspice took the 1 ps as its largest step from time zero, so a 6 us run needed millions of steps and had not finished after several minutes. With a coarse step the solver stepped straight over the 1.5 ns carrier window. We now run with a 10 ns step and hold the step down only in the carrier window with a repeating PWL source on a dummy node, whose breakpoints every 0.5 ps the solver must land on. The run takes about half a minute at one corner.
