Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan, the locked limits and the notes on the tools. They worked by hand from the kit's model cards and ran no simulation, so their numbers were estimates. Each finding below names the fix as it was built and the bench or run that covers it. The figures quoted for the fixes are from the benches named, on the schematic, at the corners named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - Ld1 ties o1 to vcc, so the 50 mV supply tone sits on o1 and the interstage capacitor couples it into Q3's base. With a resistive base feed the base node is several kohm at 50 MHz, which gives 6 to 8% collector-current ripple and sidebands of -28 to -36 dBc.
     - serious
     - Q3's base is fed through the lumped choke Lch2 from vb2, which the stage-2 mirror's beta helper and its cmim hold stiff. Cc is 0.2 pF.
     - supply bench at every corner
   * - 2
     - The beta-helper loop had too little phase margin, and a 40 to 108 kohm companion resistor at Qref's base put a pole inside the loop, so the loop oscillated.
     - serious
     - Stage 1's base resistor (1 kohm) sits at in1, the 50 ohm side of Lb, so Qref's companion is 1 kohm times the cell ratio and is bypassed by a cmim. A series resistor separates the follower's source from C_B, and a cmim on the Qref collector is the one dominant pole.
     - bias_loop bench at every corner
   * - 3
     - A test current injected at iref reaches the loop only through the gate-line pole, so the planned bias_loop bench would read 0 dB for a peaking or oscillating loop.
     - serious
     - The bias_loop bench injects at each Qref collector (xcore.xm1.qc and xcore.xm2.qc) beside I_ref and reads the stage current over its DC value. A 2 ns kick at the same node must ring down to 1% of its peak within 40 ns, or the bench prints no figure.
     - bias_loop bench
   * - 4
     - At slow the junction and cmim corners pull both tanks down by 10 to 13%, so with 16.7 dB at the upper band edge at tt the gain at slow falls to 12.1 to 12.7 dB.
     - serious
     - Both loads are damped by 147 ohm across 0.35 nH (loaded Q near 2.4), so S21 at slow falls by less than 0.7 dB across the band and its least in-band value is 22.0 dB (24.3 dB at 28 GHz at tt). ``make size`` ends with the sparams bench at slow.
     - sparams bench at slow, ``make size``
   * - 5
     - An en edge couples each output drain's 1 V step into the gate line through the gate-drain overlap. The line holds a 7 to 8% current error for 1 to 3 us, and a final value taken at 50 ns would count that error as final.
     - serious
     - The I_ref switch is an NMOS between the output and the Qref collector and the I_pu switch a PMOS. At the same edge an inverter powered from the filtered node drives a cmim and two PMOS dummies onto the gate line, which return the charge that the outputs take from it. One dummy's well swings with the inverter and the other's stays on the filtered node, and the three parts were fitted together at the three corners and at five crossings of supply and temperature, where the gain 30 ns after en is within 0.10 dB of its final value (gain_error_30ns_db). The wakeup bench takes its final value from AC at the en-high operating point in the same deck and fails unless the gain before the edge is at least 20 dB lower.
     - wakeup bench at every corner
   * - 6
     - With its switch open the Qref collector floats to vcc, so at wake-up the bias node overshoots and Qref runs far beyond its model's range.
     - serious
     - In power-down clamps pull both the Qref collector and the bias node to ground. The Qref collector's clamp lets go a few ns after the bias node's, through an rsil and cmim delay and two inverters, so that the follower conducts from the start. The wakeup bench prints each stage current's overshoot with the carrier averaged out (1.7% at most at the three corners and the five crossings).
     - wakeup bench at every corner
   * - 7
     - The mirror outputs' gates and n-wells follow vcc while their drains sit on the Qref collector, so their drain capacitance pushes the tone into the loop.
     - moderate
     - The diode, the gate-line cmim and every PMOS output run from one RC-filtered node.
     - supply bench
   * - 8
     - At power-up the gate-line cmim drags the gates up with vcc and the 1 uA reference takes 30 to 45 us to pull them down, so a function bench that starts its carrier early measures a half-biased amplifier.
     - moderate
     - A start-up pull-down holds the gate line until the diode current passes half its final value. After that the diode alone settles the 22 pF gate line, so the bias still takes longer than the 5 us planned to come within 1% (the function bench's powerup_us, listed as open). The function bench therefore starts its carrier at 20 us, prints no figure unless both stage currents moved less than 1% over the 4 us before it, and limits the time step only in the carrier window.
     - function bench at slow
   * - 9
     - A failed operating point can leave the reference at zero, so powerdown would read a low current and pass, and wakeup would take the off level as final.
     - moderate
     - The powerdown bench starts from a supply ramp with en low and prints no figure unless iref is within 5% of the same reference started by ``.ic``. The wakeup bench applies the checks of finding 5.
     - powerdown and wakeup benches
   * - 10
     - The kit draws a 10% area sigma for every npn13G2 instance, so a one-cell Qref spreads each stage current by 10.5% and the gain by about 1 dB.
     - moderate
     - Each Qref is two separate cells, and the diode is a stack of 22 units whose area keeps each mirror ratio within 0.3% (one sigma). The least in-band S21 over the 20 samples at tt was 20.8 dB.
     - sparams bench, 20 mismatch samples at tt (s21_band_mismatch)
