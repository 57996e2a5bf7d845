# Supply bench on the drawn core

On the extracted core the supply bench stopped with numpy's "Singular matrix": neither stage current moved when its test current was stepped. signoff renames an inner net such as xcore.xm1.qc to xcore.xm1_qc only in plain decks, and the supply bench is a command that writes its own decks, so its test currents went into a new, unconnected node of that name. The bench now reads the netlist it is given and uses xcore.xm1_qc and xcore.xm2_qc when urbix_core holds those labelled nets (the flat extracted core), and xcore.xm1.qc and xcore.xm2.qc otherwise.
