# Stage currents short of their final value in TDD

With en switched 200 ns on and 200 ns off, the tdd bench (`make time-domain`) found both stage currents 2.0 to 2.5% under the en-high operating point at the end of every on-period at tt on the extracted core, creeping up by 0.12% a cycle. On the schematic the same bench gave +0.1%. The diode's source-gate voltage (vf less the gate line) sat 2.5 to 3.1 mV under its operating-point value, which accounts for the whole shortfall, and it recovers only through the 1 uA diode, over microseconds.

The cause is the gate-line kick cancellation (Gate-line kick at the enable edge), which was fitted on the schematic. The extraction adds 164 fF from the gate line (the iref bus) to vss and 21 fF from it to enf. When en rises, vf falls by 0.18 to 0.38 V (slow to fast) as the filter starts to carry current, and the line's share of capacitance to vss holds the gate back, so Vsg comes out short. The 21 fF to enf adds cancelling charge on top of Ck's. A 164 fF capacitor from the gate line to vss in a schematic run alone took the currents from +0.1% to -1.4%.

Taking charge back from the line brings it within 1%. With an extra 41 fF from enb to the gate line in a test deck on the extracted core (enb falls as enf rises, so this acts as about 50 fF less Ck), the currents at the end of each on-period are -0.64 to -0.81% at tt and -0.31 to -0.40% at ss, 1.6 V and -40 C, and the creep falls to 0.04% a cycle. In the netlist that is Ck of about 37 fF instead of 88 fF (a cmim near 4.9 by 4.9 um instead of 7.6 by 7.6 um), with the parts fitted again on the extracted core. A gate-line bus that is shielded by vf instead of the ground sheet would remove the 164 fF at its source and leave the schematic's fit standing. Neither change is made, because the layout is being redrawn. Until one is, the shortfall stands as a budget in signoff/pending.
