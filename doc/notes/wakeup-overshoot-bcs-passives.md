# Wake-up overshoot with fast passives

`make corners` ran the wakeup bench at ss_bcs_passives (MOS ss, HBT wcs, resistors and capacitors bcs, 1.4 V, -40 C) and stage 1's current overshot by 17.8% at wake-up and the gain by 0.79 dB, against 4.1% and 0.11 dB at slow and the 10% that the plan allows. Stage 2 overshot by 9.8%. The wake-up still took only 8.4 ns. Run with one passive corner at a time (ss, 1.4 V, -40 C), the overshoot was 13.5% with the capacitors at bcs and 4.3% with the resistors at bcs, so the two compound. The qc clamp of each mirror lets go through the RC delay of XRq (rppd, 0.5 by 120 um in mirror 1) and XCq (0.1 pF), and both passive corners shorten it, so qc is let go before the bias node has risen, which is the overshoot described in the note on wake-up overshoot from the follower's gate capacitance. A scratch deck at the same crossing with mirror 1's XRq at 160 um, as mirror 2 already has, brought stage 1's overshoot to 4.5% (stage 2 10.8%, wake-up 9.3 ns). The fix belongs in spice/urbix_mirror.spice: a clamp-release delay whose shortest value, with both passives at bcs, still outlasts the bias node's rise, checked again at this crossing once the resistors move to rsil.

The release delay is now 5 kohm of rsil and 1.2 pF with two inverters. On the extracted core at this crossing (`make corners`) stage 1's current still overshoots by 18.7%, with the wake-up in 9.3 ns and the gain 0.04 dB from its final value 30 ns after en, against 13.2% at slow. The Qref base's wiring (note: stage 1's wake-up overshoot from the Qref base's wiring) raises the overshoot at every corner, and how much of the 18.7% is the release delay's and how much the wiring's has not been separated.
