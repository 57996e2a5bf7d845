# Core ground tied to node 0

The nodal model in `make size` first put every ground of the core behind the 8 pH ground return (Xlgnd), as the top level intends, and it missed the sparams bench's input impedance by several ohms. ngspice renames every node called gnd to node 0, subcircuit ports included, so the ground port of urbix_core, the stages, the mirrors and urbix_ref is the bench's ground and not the gndc net that the shell connects it to. A scratch deck showed it: with 1 V of EMF at the input, the cascode base of stage 1 stayed within 8 mV of ground at 28 GHz while gndc moved by 0.25 V. Only Le and Le2 return through Xlgnd. The decoupling, cascode-base and wire-load capacitors, the bias nodes and the HBT substrates all reach ground with no inductance, which is the shorted ground path that Despoisse's thesis (chapter 3, section II.1.c) warns about. The model in `make size` now follows the netlist as ngspice reads it, and reads the port name, so it will follow a fix. The fix belongs in spice/: call the ground port of every subcircuit something other than gnd (for example vss), keep gnd only in the benches, and run sparams again, because K and S21 will then see the ground return carry the loads' and the decoupling's currents.
