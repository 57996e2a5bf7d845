# Start-up node pulled below ground by a long PMOS

The first start-up gated an NMOS injector from a node pulled up by a long, weak PMOS (0.5u/100u) and pulled down by a copy of the NMOS diode. During a 3 us ramp the PMOS channel inverted as the filtered supply passed its threshold, and the drain share of that channel charge pulled the small node down to -0.37 V. The injector therefore stayed off until after the ramp. A capacitor from the filtered supply onto the node cured that, but the later start-up replaced the whole scheme (see Start-up injector losing drive).
