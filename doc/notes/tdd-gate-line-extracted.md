# Stage currents short of their final value in TDD

With en switched 200 ns on and 200 ns off, the tdd bench (`make time-domain`) found both stage currents 2.0 to 2.5% under the en-high operating point at the end of every on-period at tt on the extracted core, 2.2 to 2.9% at ss, 1.6 V and -40 C, and 2.4 to 3.2% at fast in a test run of the same bench, creeping up by 0.12 to 0.17% a cycle. On the schematic the same bench gave +0.1% at tt. The diode's source-gate voltage (vf less the gate line) sat 2.5 to 3.1 mV under its operating-point value at tt and 3.8 to 4.9 mV at fast, which accounts for the whole shortfall. Only the 1 uA diode restores it, over microseconds, so the receive_slot bench still reads the currents 1.6% low 1 us after en rises and 0.5% low after 3 us.

The cause is the gate-line kick cancellation (Gate-line kick at the enable edge), which was fitted on the schematic. The extraction adds 164 fF from the gate line (the iref bus) to vss and 21 fF from it to enf. When en rises, vf falls by 0.18 to 0.38 V (slow to fast) as the filter starts to carry current, and the line's capacitance to vss holds the gate back, so Vsg comes out short. The 21 fF to enf adds cancelling charge on top of Ck's, in the same direction. A 164 fF capacitor from the gate line to vss in a schematic run alone took the currents at tt from +0.1% to -1.0 to -1.4%. Neither the reference nor the filter node is the cause, because the reference runs from its schematic in both runs and vf falls as far on the schematic.

Taking charge back from the line brings the currents close to 1%. In test decks on the extracted core we put a capacitor from enb to the gate line, which acts as Ck made smaller because enb falls as enf rises (41 fF of it is about 50 fF of Ck). The worst stage current, against the en-high operating point, was then:

| Capacitor from enb | Corner | 100 ns after en rises, worst cycle | End of each on-period | Creep |
|---|---|---|---|---|
| none | tt | -2.6% | -2.0 to -2.5% | +0.12% a cycle |
| none | fast | -3.3% | -2.4 to -3.2% | +0.17% |
| none | ss, 1.6 V, -40 C | -3.0% | -2.2 to -2.9% | +0.13% |
| 41 fF | tt | -0.9% | -0.6 to -0.8% | +0.04% |
| 41 fF | fast | -1.8% | -1.3 to -1.8% | +0.11% |
| 41 fF | slow | -0.3% | -0.2% | -0.01% |
| 41 fF | ss, 1.6 V, -40 C | -0.5% | -0.3 to -0.4% | +0.02% |
| 63 fF | tt | +0.2% | +0.04 to +0.07% | 0.00% |
| 63 fF | fast | -1.0% | -0.6 to -1.0% | +0.09% |
| 63 fF | slow | +1.1% | +0.7 to +0.9% | -0.06% |
| 63 fF | ss, 1.6 V, -40 C | +1.0% | +0.7 to +0.9% | -0.05% |

With 41 fF the wakeup bench (a test deck, extracted core) gave a wake-up of 11.9 ns and a gain 30 ns after en 0.03 dB under its final value at tt, against 12.0 ns and 0.14 dB without it, and 13.9 ns and 0.02 dB at ss, 1.6 V and -40 C, against 14.2 ns and 0.19 dB (Crossed corners). Stage 1's wake-up overshoot was 9.7% and 12.1%, against 9.7% and 12.2%. With 63 fF at slow it gave 14.0 ns, a gain 30 ns after en 0.08 dB over its final value and an overshoot of 12.9%, against 14.5 ns, 0.15 dB under and 13.2% without it.

The shortfall grows with the vf drop, and so with the stage currents from slow to fast, while Ck's charge follows the supply, so one value spreads the corners over about 2%. The best found, 63 fF from enb, holds the four corners tried within 1.05% at 100 ns. In the netlist that is Ck of about 10 fF instead of 88 fF, nearly none, with XMdum and XMdumv fitted again on the extracted core for the gain 30 ns after en. A gate-line bus shielded by vf instead of the ground sheet would remove the 164 fF at its source and leave the schematic's fit standing. Neither change is made, because either calls for fitting the cancellation again at every corner and crossing on the extracted core, and one value still leaves about 1% at the corners tried. The shortfall stands as a budget in signoff/pending.

The runs in this note were made on the core as drawn before the head's filter was cut from 80 to 32 pF and its wires widened for current density (Metal5 and TopMetal1 over their maximum density). Time-domain records gives the same benches on the core as now drawn.
