Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan, the locked limits and the notes on the tools. They worked by hand from the kit's model cards and ran no simulation, so their numbers were estimates. Each finding below names the fix as it was built and the bench or run that covers it. In the first round (findings 1 to 10) the figures quoted for the fixes are from the benches named, run on the schematic of the first cut at the three corners, before the second round's changes.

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

Second round
------------

The first cut was then measured by an independent reviewer with code that is not the project's, outside the three corners and under wider mismatch, and a second reviewer read the revised plan and floorplan against the netlists. Findings 11 to 20 are theirs. Findings B1 to B3 were met while the fixes were built, and are numbered apart from the review's own, whose third round (findings 21 to 25) is the T/R switch's plan. The figures quoted for the fixes are from `signoff run signoff/urbix.toml` on the extracted core at the three corners unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 11
     - The stages and mirrors used rppd, while the drawn core is specified in rsil and cap_cmim. rsil moves +3100 ppm/K against rppd's +170, so every bias, delay, pole and damping that a resistor sets moves with temperature.
     - serious
     - Every resistor of the core is rsil: R_B and both R_cas of 1 kohm (1 by 141 um), Rd1 of 200 ohm and Rd2, and in each mirror R_C, R_S and the release delay. The 62 kohm of XRq became 5 kohm of rsil with 1.2 pF and two inverters. R_C of stage 1 (634 um) lies over an n-well tied to the bias node, its third terminal, because over the substrate its body capacitance held the Qref base back at wake-up (61% current overshoot on the extracted core). Every row holds on the extracted core at the three corners, and the crossings are in Crossed corners.
     - LVS of the drawn core (signoff/urbix_core.toml); every bench at tt, slow and fast on the extracted core
   * - 12
     - Power exceeded 16 mW at tt in 3 of 20 mismatch samples (up to 17.3 mW), from the spread of the two-cell Qref and the one diode that every output copies.
     - serious
     - Stage 2 runs at 3.0 mA, so the nominal power at tt is 13.19 mW on the extracted core. Over 20 fixed-seed samples at tt it lay from 11.95 to 14.22 mW.
     - project row power_mismatch (function.power_mw at most 16 mW in 20 samples at tt)
   * - 13
     - At slow process, 1.4 V and 85 C the noise figure was 3.96 dB, the weakest case found and not a signed-off corner.
     - serious
     - The stage-1 cascode has 18 cells instead of 9, and `make size` picks Lb for the least transistor noise among the values that keep S11 under -15 dB at 28 GHz. On the extracted core the noise figure at that crossing is 3.93 dB, and 2.81 to 2.87 dB at the three corners.
     - project row nf_28g_slow_hot (noise bench, corner slow at 85 C)
   * - 14
     - Cascode-base and decoupling routes add inductance that extraction drops, and K cannot see it.
     - serious
     - Both stages' cascode-base cmims lie above their rows, reached by TopMetal1 rises of 19 um, and each stage's decoupling cmim sits over its own load drop. With the estimated route inductances in series with those cmims and with stage 2's base strap, K stays at 4.07 or more and the least in-band S21 moves by 0.01 to 0.21 dB.
     - `make routes` (Route inductance of the drawn core)
   * - 15
     - The gate-line kick was cancelled at the three corners only; at ss, 1.6 V and -40 C the gain ended 0.40 dB under its final value.
     - moderate
     - A third cancelling part, a PMOS dummy whose source and drain swing with the inverter while its well stays on the filtered node, follows Vov as the outputs' channel charge does. The three parts were fitted over the corners and the crossings. On the extracted core the gain 30 ns after en is within 0.19 dB of its final value at the three corners and at the two crossings where `make corners` runs wakeup (-0.188 dB at ss, 1.6 V and -40 C).
     - wakeup.gain_error_30ns_db at every corner, and at the crossings in `make corners`
   * - 16
     - Both loads were centred below the band, and extraction only adds capacitance.
     - moderate
     - Ld1 is 0.2 nH and Ld2 0.26 nH, centred on the extracted core. S21 peaks at 28.9 GHz at tt, 28.2 GHz at slow and 29.5 GHz at fast (sparams.s21_peak_ghz), and the least in-band value lies at 26.5 GHz at every corner.
     - sparams bench on the extracted core
   * - 17
     - The transistors compressed by 2.2 dB at -20 dBm at tt, so input P1dB was below -20 dBm.
     - moderate
     - Stage 2 has 65 pH of emitter degeneration (Le2). On the extracted core input P1dB is -17.2 dBm at tt and -18.8 dBm at slow, with 0.73 and 0.90 dB of compression at -20 dBm. The model bench's shorter power sweep on the transistors reads -17.3, -18.9 and -18.0 dBm at tt, slow and fast, and the model, whose tanh is set by that sweep, -17.2, -18.8 and -17.9 dBm (stretch row p1db_model).
     - `make p1db` (Input P1dB); model bench at every corner (model.ip1db_transistors_dbm, model.ip1db_dbm)
   * - 18
     - `make size` did not choose the Lb and Le that are built.
     - moderate
     - `make size` solves a nodal model of both stages at 28 GHz with the cells from the unit-cell tables and every other part from the netlists and the extracted core's wiring, including the pad, Cin, R_B, the capacitance at b1, the ground returns and the loss of Le. It prints Le = 59.1 pH and Lb = 400 pH, against 60 and 400 pH in the top level, each within the step it is drawn to (5 and 25 pH).
     - `make size` output against spice/urbix_lna.spice
   * - 19
     - The first floorplan drew a diode in each mirror, while the netlist shares one.
     - moderate
     - One 22-unit diode stack and its 11-unit replica lie between the two mirrors' output arrays, with a shorted dummy unit at each end of each array.
     - LVS of the drawn core
   * - 20
     - Every bench log reported a NaN in a temperature limiting function, and about 180 vmax warnings.
     - moderate
     - The NaN comes from the self-heating node of the VBIC model behind npn13G2, in the first Newton steps of the operating point, and the vmax warnings from r3_cmc's check on the rppd instances that the core no longer uses. sparams and noise started again from their own converged operating point printed no NaN and agreed within 2e-6 dB (note: NaN from the HBT's thermal node).
     - the note, and the sparams and noise runs it names
   * - B1
     - ngspice renames every node called gnd to node 0, subcircuit ports included, so the core's ground port was the bench's ground and the ground return carried only the emitter inductors' current.
     - serious
     - The ground port of every subcircuit is vss. The core returns through eight bumps of 32 pH in parallel, and stage 1's emitter inductor through a bump of its own, because with one shared return K fell to 1.4 at fast.
     - sparams bench (k_min at every corner)
   * - B2
     - With both passives at bcs (ss, 1.4 V, -40 C) the first clamp-release delay let qc go before the bias node had risen, and stage 1's current overshot by 17.8% at wake-up.
     - moderate
     - The release delay is 5 kohm of rsil and 1.2 pF with two inverters, set so that its shortest value still outlasts the bias node's rise. At that crossing on the extracted core (`make corners`) the wake-up takes 9.3 ns and the gain overshoots by 0.44 dB, while stage 1's current still overshoots by 18.7%, for the reason in finding B3.
     - wakeup at the crossings in `make corners`
   * - B3
     - On the extracted core stage 1's current overshot by 19 to 24% at wake-up against 10% planned, because the Qref base's wiring to ground (35 fF as first drawn) sits behind the 9 kohm R_C. Moving that capacitance onto vb1 in a test deck brought it to 0.9%, while a bypass cmim twice as large made it worse (22%).
     - moderate
     - Mirror 1's bypass cmim now sits over its Qref pair, with its bottom plate on vb1, which leaves 18 fF from the Qref base to other nets. The overshoot is now 9.7% at tt, 13.2% at slow, 8.9% at fast and 18.7% at ss with both passives at bcs (`make corners`), so it is still open at slow and at that crossing. Guards on vb1 under the old route moved only 2 fF in the extraction and were not kept (note: stage 1's wake-up overshoot from the Qref base's wiring).
     - wakeup.ic1_overshoot_pct at every corner; budget_wake_overshoot in signoff/pending

Fourth round
------------

The landed amplifier was measured again with code that is not the project's. Every printed S-parameter, K, mu and noise figure on the extracted core was reproduced within 0.01 dB, and the rows held at six further crossings. The findings below lie outside what `signoff` checks or outside what its benches run, and they carry the review's own numbers. Figures quoted for the fixes are from the runs each row names, on the core as now drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 26
     - Against the SG13G2 Process Specification's maximum current densities (section 2.15) at the fast corner's currents, 32 sections of the core were over their limit: the mirrors' 2.4 mA supply through R_f on 0.4 um of Metal3 and 0.5 um of Metal4 and into the middle of R_f's contact strip (359%), each Qref collector on one Via1 (247%), and stage 2's collector bar (120%).
     - serious
     - R_f is 6 by 127.5 um with each slot contact fully covered, the supply runs on 2.5 um of Metal3 and Metal4 with 4 by 4 stacks and drops from R_f straight onto a 2.6 um vf bus, the I_ref switch has eight 2.5 um fingers between a source bar and a drain bar, the drain rise is 1 um of Metal4, the Qref collector strip is 0.79 um tall with a 3 by 2 Via1 array on a 1 um collector line, and stage 2's collector bar is 2 um tall. The pass measures every marked section and stack on the drawing, and the greatest use is now 70% (note: wires too narrow for their current).
     - `make layout-check` in CI (Current density of the drawn core); LVS of the drawn core
   * - 27
     - The kit's antenna rules failed Ant.b on enbd, whose inverter gates see XCq's plate and the Metal4 route with no diffusion on the net (cumulative ratio 4587 against 200).
     - serious
     - The drain of XMant, a 3 by 2 um NMOS held off, is enbd's diode, in the netlist and the layout alike. The kit's dantenna passed the rules but stalled the wakeup transient, and a smaller NMOS failed Ant.e on its own vss gate (note: antenna ratio on the release-delay inverter).
     - `make antenna` in CI, on one thread; LVS; powerdown and wakeup at every corner
   * - 28
     - Over the macro Metal5 was 90.3% (M5.k, at most 60%) and TopMetal1 82.8% (TM1.d, at most 70%), and the core's 91,500 um2 of MIM was 52% of the kit's recommended total for a chip (MIM.gR).
     - serious
     - The head's filter is 32 pF (four cmims) instead of 80 pF, and the ground sheet lies only under the stages' cmim bank, with straps up to each cmim on vss. Metal5 is 57.8% and TopMetal1 54.4%, and the 59,524 um2 of MIM lets two instances fit under MIM.gR. The smaller filter passes more of the tone to vf: the supply bench gives 0.029, 0.039 and 0.026 dB of S21 change and -54.6, -52.3 and -55.3 dBc at tt, slow and fast, and 0.056 dB and -49.5 dBc at the worst crossing, against 0.17 dB and -40 dBc, while the plan's ripple budgets are missed at more corners (signoff/pending). Every row of the specification still holds at the three corners and the six crossings (`make corners`), and in the mismatch runs (`make mismatch`: power 11.63 to 14.28 mW and the least in-band S21 17.52 dB in 20 samples at tt, 5.21 uA in power-down at fast, a 15.0 ns wake-up at ss, 1.6 V and -40 C). (note: Metal5 and TopMetal1 over their maximum density).
     - `make density` in CI (Metal density of the core); supply at every corner; `make corners` and `make mismatch`
   * - 29
     - Two tones of -30 dBm gave an input IP3 of -11.4 dBm on the transistors at tt and -8.2 dBm on the model, whose tanh put IP3 9 dB above P1dB against 5.3 to 5.9 dB on the transistors, and the model's supply current did not follow the drive.
     - moderate
     - The model's tanh is replaced by a cubic loss that levels off at a share of the gain, followed by a clip, with no fifth- or seventh-order term. Its three parameters hold the transistors' P1dB from the model bench's power sweep and a two-tone IIP3 within 0.5 dB of the one that the sweep's compression at low drive implies. A first-order detector of the output power sets the supply current, fitted to the transistors' current at each sweep level. The model's IIP3 from two tones of -30 dBm is -11.7 dBm at tt and -12.8 dBm at slow (model bench, `signoff run signoff/urbix.toml`), against -11.4 and -12.5 dBm from the transistors' two tones (`make p1db`), and its P1dB is -17.1 and -18.7 dBm against -17.1 and -18.6 dBm from the transistors' sweep in `make p1db`. Above -24 dBm the transistors' bias currents rise under the carrier, a memory effect that the model folds into its memoryless shape (note: the model's IP3 and supply current under drive).
     - model bench at every corner (model.iip3_model_dbm, model.ip1db_dbm, model_s21 and p1db_model); `make p1db` (Input P1dB and IP3 of the transistors)
   * - 30
     - On a fresh clone `make bench` failed on every row, because it did not draw the core first.
     - moderate
     - Every target that simulates (`make bench`, `make sim`, `make corners`, `make mismatch`, `make p1db`, `make model`, `make model-sweeps`, `make routes`, `make size`, `make time-domain`) depends on `make layout`, and the README opens its usage with `make bench` and `make test`.
     - `make sim BENCH=sparams` on a fresh clone, which drew the core and ran the bench; `make -n bench` there, which draws the core first
   * - 31
     - The supply bench takes the gain from AC at the rippled currents, so the tone's direct path and phase modulation were left out. A transient envelope at tt gave -53.0 and -47.4 dBc at 50 mV, and the cascode bases moved by 18 mV against 10 mV.
     - moderate
     - The supply_envelope bench records both sidebands, the gain change and the phase modulation at 50 and 100 mV at tt, slow and fast, beside the supply bench's figure. At 50 mV the worse sideband is -47.9, -46.8 and -48.5 dBc and the gain change 0.031, 0.046 and 0.024 dB, so supply_sideband and supply_tone hold with the direct path included, and at 100 mV the worse sideband is -41.8, -40.6 and -42.4 dBc. R_cas is now 2 kohm (a pole near 10 MHz), so the cascode bases move by 9.7, 9.7 and 10.5 mV (stage 1) and 8.4, 8.4 and 9.1 mV (stage 2) at tt, slow and fast, against 18.0 to 19.4 mV before. The MIM cut of finding 28 left no room for more cmim (note: ripple on the cascode bases).
     - `make time-domain` (Time-domain records, supply_envelope at tt, slow and fast); supply bench at every corner (supply.cb1_ripple_mv, supply.cb2_ripple_mv); budget_cascode_ripple in signoff/pending
   * - 32
     - A 100 MHz square wave of 50 mV with 100 ps edges on vcc stepped the gain by 0.16 dB after each edge, and no bench ran it.
     - moderate
     - The supply_square bench subtracts what the edges put on rfout without the carrier, and records a gain step of -0.154 and +0.143 dB lasting 2.8 and 2.9 ns, a spike of up to 1.06 dB within 0.5 ns of each edge and 100 MHz sidebands of -50.1 and -46.8 dBc at tt. The design is unchanged.
     - `make time-domain` (Time-domain records)
   * - 33
     - With en toggled every 200 ns the stage currents at the end of each on-period sat 1.8 to 2.9% under the operating point that the benches call final, and a 2 ns low pulse on en lifted stage 2 to 3.75 times its current.
     - moderate
     - The tdd, enable_glitch, receive_slot and powerdown_entry benches record it. At the end of each on-period both stage currents sit 1.9 to 2.4% under the en-high operating point at tt and 2.2 to 2.8% at ss, 1.6 V and -40 C, creeping up by 0.11 to 0.14% a cycle, and stage 1 overshoots by 7.3 to 7.8% and 10.4 to 11.4%. After a 2 ns glitch stage 2 peaks at 10.9 mA and the gain at 1.44 dB over its final value, within 0.1 dB again 14.0 ns after en rises. Over a 10 us receive slot the gain drifts by 0.17 dB. Power-down entry at fast takes 40 ns to under 10 uA, with 93 uA on average over the first 200 ns, and the datasheet gives it. The shortfall comes from the extracted gate line's 164 fF to vss, which the schematic's kick cancellation does not return. A smaller Ck would bring it to about 1% at the corners tried and is not built, because the cancellation would have to be fitted again at every corner (note: stage currents short of their final value in TDD).
     - `make time-domain` (Time-domain records); budget_tdd_bias in signoff/pending
   * - 34
     - Two layout builds at once deleted each other's preprocessed PCell module in the temporary folder, so a planted fault counted as a failed build (2 of 12 tries with four builds side by side).
     - serious
     - Every run of layout/urbix_core.py makes a temporary folder of its own and points TMPDIR and tempfile.tempdir at it before it imports the kit's PCell library, and every run of the kit's DRC decks gets its own TMPDIR (note: layout builds that deleted each other's PCell module).
     - six layout builds started together; `signoff run` building the planted faults side by side in CI
   * - 35
     - The wakeup bench's gain before the en edge (-37.1 dB at tt) took in the edge; with en held low the greatest window is -45.4 dB.
     - moderate
     - Withdrawn from the results, the datasheet and the crossings' record.
     - `make unit`
   * - 36
     - Each stage's Qref collector bar ran 8.95 um under the input cells' collector bar at 0.2 um, where M1.e asks for 0.22 um beside lines wider than 0.3 um. The kit's deck shields its M1.e check and passed it.
     - serious
     - The Qref collector bar stops 0.22 um below the input cells' collector bar. `make spacing` measures M1.e, M1.f, M2.e to M5.f and TM2.bR by a space check on each metal alone, with the kit's values, and CI runs it (note: Qref collector bars too close to the input cells' collector bars).
     - `make spacing` on the core before the fix (both places at 0.200 um) and after it (none); tests/test_kit_rules.py on drawn pairs of bars
   * - 37
     - After the Qref collector bar was shortened, the supply bench failed at ss, 1.4 V and 85 C in `make corners`, because one of its cold-start operating points did not converge. The earlier extraction failed on the same deck.
     - moderate
     - Every operating point of the supply bench starts from the one without test currents, given as .nodeset lines (note: supply bench's operating point at ss, 1.4 V and 85 C).
     - `signoff sim` of the supply bench at ss, 1.4 V and 85 C and at tt; `make corners`; tests/test_supply.py on printed operating points
