# Start-up injector losing drive

An NMOS injector from the PMOS gate line into the NMOS gate line has its gate limited to the filtered supply and its source on the rising gate line. At slow (1.4 V, -40 C) body effect left it below threshold once the gate line reached about 0.45 V, and it fed only 25 to 100 nA into several pF of gate capacitance, so the loop took 3 to 6 us after the ramp to reach its current. We replaced it with a PMOS injector from the filtered supply into the NMOS gate line, whose drive does not depend on the gate line. Its gate is held low by a small cmim through the ramp and pulled up by a quarter copy of the PMOS mirror once the reference runs. The reference now starts during the ramp and settles within 1% by 4.3 us after the start of a 3 us ramp at slow.
