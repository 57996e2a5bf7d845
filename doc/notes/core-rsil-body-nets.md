# rsil bodies as floating nets in the extracted core

The netlist that signoff extracts from the core holds 50 nets that no device touches, one under each of the 50 rsil segments (net_39_33 to net_87_33 under R_C of mirror 1, net_139_9_24_2 under Rd1, and so on). Each carries 3.4 to 41 fF of wiring capacitance, mostly to vss, and signoff ties each to ground through 1e15 ohm. The extraction cuts the resistor's poly out as the device and keeps the same poly as a conductor of its own, which no terminal reaches. The kit's rsil model already carries the body's capacitance to its third terminal (the extracted instances leave postsim at 0), so the floating copies count that capacitance a second time, on nodes that lead nowhere, and hold only the small couplings between neighbouring bodies.

In a test deck with the 50 nets and their 319 capacitors taken out of the extracted netlist, the sparams bench at tt moved by 0.02 dB (least in-band S21 18.344 dB without them against 18.366 dB as extracted, K 4.928 against 4.904; both runs in ngspice on the deck that signoff wrote for sparams at tt). The benches keep the netlist as extracted, since the layout cannot remove them: the body is the resistor.
