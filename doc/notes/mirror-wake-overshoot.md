# Wake-up overshoot from the follower's gate capacitance

With both qc and the bias node clamped to ground, we expected the bias node to rise first at wake-up and the follower to conduct from the start. The weak-inversion follower is large (2 to 3 mm of width), and its gate capacitance tied qc to the bias node, so both rose together with the follower off. qc ran 0.3 V past its working level before Qref caught it, and the stage currents overshot by 60% at slow. We now release the qc clamp a few nanoseconds after the edge, so the bias node gets ahead first. The delay was first 120 or 160 um of rppd and 0.1 pF. It is now 5 kohm of rsil and 1.2 pF in the head, shared by both mirrors, followed by two inverters so that the clamp lets go at once (see Stage-2 overshoot with a sharp qc release). We also shortened the follower to 0.25 um, which cuts its gate charge by a factor of three for the same Vsg, and kept C_B at 0.3 pF. The stage-current overshoot is now 1.7% or less at the three corners and the five crossings, and the wake-up takes 14 ns at slow (wakeup bench, schematic).
