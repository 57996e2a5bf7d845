# Urbix

Urbix is a 28 GHz receive low-noise amplifier hard macro on IHP SG13G2, one for each element of a 5G millimetre-wave phased-array small cell. It gives at least 13 dB of gain and at most 4.5 dB of noise figure from 26.5 to 29.5 GHz, powers down in every transmit slot and is back at full gain within 30 ns of `en` rising. It shares a 1.5 V rail (1.4 to 1.6 V) with the beam-steering registers, so its gain must not follow noise on that rail.

```
rfin-pad-Cin-in1-Lb-b1-[Q1 x18 / Q2 x18]-o1-Ld1-vcc            [Q3 x8 / Q4 x4]-o2-Ld2-vcc
             |          |       e1-Le-bump  |                   |      e2-Le2-gnd   |
            R_B        ...                  Cc----b2-Lch2-vb2---+                  Cout-pad-rfout
             |                                         |
            vb1 <- [mirror 1: Qref x2, beta helper]    +-- [mirror 2: Qref x2, beta helper]
                         ^            shared head: RC filter, PMOS diode stack, gate line
vcc -[urbix_ref: PTAT beta multiplier]- iref -^                                  en -> inverter -> enb
|<---------------- urbix_core: both stages, both mirrors, Cin, Cc, Cout, inverter ---------------->|
```

Stage 1 is an inductively emitter-degenerated npn13G2 cascode whose cell count and current were chosen so that its optimum noise source impedance and its input impedance are both near 50 ohm (`make size`). Stage 2 is a cascode with a damped tuned load, 65 pH of emitter degeneration for linearity, and a series-C output match. Each stage is biased by a beta-helper mirror whose reference transistor Qref (two cells at the stage's current density, in the middle of the stage's row) is held by an lv PMOS follower, and the whole bias follows a PTAT reference, so each stage's transconductance stays nearly flat from -40 to 85 C. In power-down the mirror's series switches cut the stage currents and clamps hold the Qref collector and the bias node at ground, while the reference, the gate line and every filter capacitor stay charged. Every resistor of the core is rsil and every capacitor cap_cmim.

Outside the core, the top level (spice/urbix_lna.spice) holds the pads, the lumped inductors and the ground and supply paths. The core's ground returns through eight bumps of 32 pH in parallel (4 pH), and stage 1's emitter inductor through a bump of its own, because the output's return current moves the core's ground against the source's.

## Results

Every figure below is from `signoff run signoff/urbix.toml`, as `.ci/run` ran it on a clean clone of commit 3db2f7b, with the core as drawn and extracted (capacitance only, by `signoff extract`) and the reference from its schematic. The corners are tt (1.5 V, 27 C), slow (ss, 1.4 V, -40 C, passives and HBT at wcs) and fast (ff, 1.6 V, 85 C, bcs). The table is printed by `scripts/results.py` from that run's folders. Power is held to the specification at tt only.

| Figure | Unit | tt | slow | fast |
|---|---|---|---|---|
| Gain at 28 GHz after a supply ramp (function.gain_db) | dB | 18.74 | 16.72 | 20.33 |
| Power, amplifying (function.power_mw) | mW | 13.18 | 8.97 | 18.31 |
| Bias settled to 1% after a 1 us supply ramp (function.powerup_us) | us | 12.0 | 3.1 | 12.5 |
| S21, least in 26.5 to 29.5 GHz (sparams.s21_min_db) | dB | 18.40 | 16.52 | 19.91 |
| S21 at 28 GHz (sparams.s21_28g_db) | dB | 18.77 | 16.76 | 20.36 |
| Frequency of the S21 peak, 1 to 60 GHz (sparams.s21_peak_ghz) | GHz | 28.8 | 28.2 | 29.5 |
| S11, greatest in band (sparams.s11_max_db) | dB | -13.6 | -14.6 | -11.4 |
| S22, greatest in band (sparams.s22_max_db) | dB | -8.4 | -9.4 | -7.9 |
| Rollett K, least in 1 to 60 GHz (sparams.k_min) |  | 4.91 | 7.65 | 3.10 |
| Rollett delta, greatest in 1 to 60 GHz (sparams.delta_max) |  | 0.865 | 0.860 | 0.868 |
| Stage 1 current (Ld1) (sparams.ic1_ma) | mA | 3.87 | 2.83 | 5.01 |
| Stage 2 current (Ld2) (sparams.ic2_ma) | mA | 2.93 | 2.13 | 3.83 |
| Noise figure at 28 GHz (noise.nf_28g_db) | dB | 2.87 | 2.82 | 2.83 |
| Wake-up to within 1 dB (wakeup.wakeup_ns) | ns | 12.7 | 15.0 | 11.0 |
| Gain 30 ns after en rises, less its final value (wakeup.gain_error_30ns_db) | dB | -0.16 | -0.16 | -0.19 |
| Stage 1 current overshoot at wake-up (wakeup.ic1_overshoot_pct) | % | 7.6 | 11.4 | 6.5 |
| Stage 2 current overshoot at wake-up (wakeup.ic2_overshoot_pct) | % | 0.0 | 0.0 | 0.0 |
| Supply current in power-down (powerdown.idd_ua) | uA | 3.72 | 2.91 | 4.97 |
| S21 change under the supply tone (supply.s21_ripple_db) | dB | 0.029 | 0.039 | 0.026 |
| Sidebands under the supply tone (supply.sideband_dbc) | dBc | -54.6 | -52.3 | -55.3 |
| Stage 1 current ripple under the tone (supply.ic1_ripple_pct) | % | 0.61 | 0.80 | 0.56 |
| Stage 2 current ripple under the tone (supply.ic2_ripple_pct) | % | 0.46 | 0.48 | 0.49 |
| Q3's Vbe ripple under the tone (supply.q3_vbe_ripple_mv) | mV | 0.208 | 0.176 | 0.252 |
| Stage 1 cascode-base ripple under the tone (supply.cb1_ripple_mv) | mV | 9.7 | 9.7 | 10.5 |
| Stage 2 cascode-base ripple under the tone (supply.cb2_ripple_mv) | mV | 8.4 | 8.4 | 9.1 |
| Reference after a ramp over .ic start (startup.iref_ratio) |  | 0.9996 | 0.9996 | 0.9996 |
| Reference current (startup.iref_ua) | uA | 0.944 | 0.671 | 1.249 |
| Bias-loop peaking (bias_loop.peaking_db) | dB | 0.00 | 0.00 | 0.01 |
| S21 at 28 GHz of the transistors, model bench (model.s21_28g_transistors_db) | dB | 18.77 | 16.76 | 20.36 |
| S21 at 28 GHz of the model (model.s21_28g_model_db) | dB | 18.76 | 16.75 | 20.35 |
| Model less transistors, S21 at 28 GHz (model.s21_error_db) | dB | -0.011 | -0.011 | -0.008 |
| Noise figure at 28 GHz of the transistors, model bench (model.nf_28g_transistors_db) | dB | 2.87 | 2.82 | 2.83 |
| Noise figure at 28 GHz of the model (model.nf_28g_model_db) | dB | 2.87 | 2.82 | 2.83 |
| Input P1dB of the transistors, model bench's sweep (model.ip1db_transistors_dbm) | dBm | -17.2 | -18.7 | -17.9 |
| Input P1dB of the model (model.ip1db_dbm) | dBm | -17.1 | -18.7 | -17.9 |
| Input IP3 of the transistors from their compression at low drive, model bench (model.iip3_compression_dbm) | dBm | -11.7 | -13.1 | -10.5 |
| Input IP3 of the model, two tones of -30 dBm (model.iip3_model_dbm) | dBm | -11.7 | -12.8 | -10.5 |
| Supply current of the transistors under a -12 dBm carrier, model bench (model.icc_m12dbm_transistors_ma) | mA | 16.68 | 12.65 | 21.18 |
| Supply current of the model under a -12 dBm carrier (model.icc_m12dbm_model_ma) | mA | 16.46 | 12.45 | 20.34 |
| Wake-up of the transistors, model bench (model.wakeup_transistors_ns) | ns | 12.7 | 15.0 | 11.0 |
| Wake-up of the model (model.wakeup_model_ns) | ns | 12.8 | 15.2 | 11.0 |

The project's own rows hold on the extracted core as well: power at tt in all 20 fixed-seed mismatch samples of the function bench lay from 11.63 to 14.28 mW (power_mismatch), and the noise figure at slow process, 1.4 V and 85 C is 3.95 dB (nf_28g_slow_hot). The least in-band S21 over 20 samples at tt was 17.52 dB (s21_band_mismatch), and the stretch row on noise (3.5 dB at tt) is met at 2.87 dB. The model's S21 at 28 GHz lies within 0.012 dB of the extracted transistors' at every corner (model_s21, within 1 dB), its input P1dB is -17.1 dBm at tt, -18.7 at slow and -17.9 at fast (stretch row p1db_model, at least -20 dBm), and its input IP3 from two tones of -30 dBm is -11.7, -12.8 and -10.5 dBm, where the transistors' compression at low drive implies -11.7, -13.1 and -10.5 dBm.

Outside the three corners, `make corners` ran each block's shortest bench at six crossings on the extracted core (doc/corners.md): slow process at 1.6 V and -40 C and at 1.4 V and 85 C, fast process at 1.4 V and 85 C and at 1.6 V and -40 C, and MOS and HBT at ss with both passives at bcs, and at ff with both at wcs. Every row of the specification is met at every crossing. The weakest cases are the noise figure of 3.95 dB at ss, 1.4 V and 85 C, the least in-band S21 of 16.0 dB and a peak at 27.5 GHz with the passives at bcs, S11 of -10.1 dB at ff, 1.6 V and -40 C, the gain 30 ns after en within 0.20 dB of its final value at ss, 1.6 V and -40 C, and sidebands of -49.5 dBc under the supply tone with the passives at bcs. `make mismatch` (doc/mismatch.md) drew 20 fixed-seed samples at tt of function, noise and sparams (gain 17.93 to 19.24 dB, power 11.63 to 14.28 mW, noise figure 2.78 to 2.98 dB, least in-band S21 17.52 to 18.93 dB, stage currents 3.33 to 4.55 mA and 2.53 to 3.21 mA, a sigma of 7.0 and 6.5%), 20 of powerdown at fast (4.85 to 5.21 uA) and 6 of wakeup at ss, 1.6 V and -40 C (14.5 to 15.0 ns). `make p1db` (doc/p1db.md) gives an input P1dB of the transistors of -17.1 dBm at tt and -18.6 dBm at slow, with 0.72 and 0.88 dB of compression at -20 dBm, and an input IP3 from two tones of -30 dBm of -11.4 and -12.5 dBm, 5.7 and 6.2 dB above the P1dB.

Seven of the plan's budgets are missed and listed in signoff/pending: the bias settles to 1% 3.1 to 12.5 us after a supply ramp against 5 us, the stage currents' ripple under the supply tone reaches 0.80% (stage 1) and 0.49% (stage 2) at the three corners and 1.13% and 1.06% at the crossings against 0.5%, and Q3's Vbe ripple 0.25 mV and 0.52 mV against 0.1 mV, because the head's filter is now 32 pF to keep the macro under its Metal5 maximum, the cascode bases move by 8.4 to 10.5 mV at the three corners and up to 15.2 mV at two crossings against 10 mV, stage 1's current overshoots at wake-up by 11.4% at slow and 16.7% at one crossing against 10%, and in TDD use both stage currents sit 1.9 to 2.8% under their final value at the end of each 200 ns on-period and 2.4% under it 100 ns after en rises, against 1% by 100 ns.

`make time-domain` (doc/time-domain.md) records on the extracted core what the benches leave out. Under the specification's 50 mV at 50 MHz on vcc the envelope of a -40 dBm carrier has sidebands of -55.2 and -47.9 dBc at tt, -50.7 and -46.8 dBc at slow and -58.1 and -48.5 dBc at fast, against -54.6, -52.3 and -55.3 dBc from the supply bench, because the tone also reaches the carrier directly and moves its phase by 0.29 degrees at tt. At 100 mV the worse sideband is -41.8, -40.6 and -42.4 dBc. A 50 mV, 100 MHz square wave with 100 ps edges steps the gain by -0.15 and +0.14 dB for about 2.9 ns after each edge, after a spike of up to 1.06 dB in the first 0.5 ns, with 100 MHz sidebands of -46.8 dBc. In TDD use (200 ns on, 200 ns off) both stage currents end each on-period 1.9 to 2.4% under the en-high operating point at tt and 2.2 to 2.8% at ss, 1.6 V and -40 C, and over a 10 us receive slot the gain stays within 0.17 dB of its final value. After a 2 ns glitch on en, stage 2 peaks at 10.9 mA and the gain at 1.44 dB above its final value. After en falls at fast the supply current is under 10 uA within 40 ns and averages 93 uA over the first 200 ns.

## Running it

A new user needs two commands. `make bench` draws the core and runs every bench of signoff/urbix.toml at tt, slow and fast on the extracted core, which takes about 25 minutes on 8 cores. `make test` is the test command that CI runs: the measurement tests, the layout's own checks, `signoff run` on every configuration with its planted faults, the datasheet and the open items, about 28 minutes on 8 cores. Both need the tools listed under the table, and both end with signoff's last line, where only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make test` | the test command: measurement tests, `make layout-check`, `make antenna`, `make density`, `make spacing`, `signoff run` on every configuration in signoff/, `make datasheet` on that run, then the open items |
| `make bench` | draws the core, then the benches alone, through `signoff run signoff/urbix.toml --only spec` |
| `make sim BENCH=sparams [CORNER=slow]` | draws the core, then one bench at one corner while designing (`signoff sim signoff/urbix.toml BENCH --corner CORNER`, which needs build/gds/urbix_core.gds from `make layout`) |
| `make tables` | npn13G2 unit-cell tables (fT, gm, NFmin, Rn, Zopt, collector-substrate admittance) over current at each corner, into tables/ |
| `make size` | stage-1 sizing: a nodal model of both stages at 28 GHz from the tables, the netlists and the extracted core's wiring, which prints Le and Lb and compares them with spice/urbix_lna.spice |
| `make layout` | draws the core into build/gds/urbix_core.gds |
| `make layout-check` | draws the core, probes its nets for opens and shorts, and holds every current path to the kit's current densities at fast, into doc/current-density.md; fails on any path over its limit |
| `make antenna` | the kit's antenna rules on the drawn core, on one thread; fails on any violation or on a run it can't read |
| `make density` | the kit's density rules on the drawn core, into doc/density.md; fails on a violated maximum |
| `make spacing` | the kit's rules on the space beside wide lines (M1.e, M1.f, M2.e to M5.f, TM2.bR), measured on each metal of the drawn core by a space check of its own; fails on any violation |
| `make extract` | the core's extracted netlist, into build/extracted/urbix_core.spice |
| `make corners` | outside CI: each block's shortest bench at six crossings of process, supply, temperature and passives, and at the three corners, into doc/corners.md |
| `make mismatch` | outside CI: 20 fixed-seed mismatch samples of function, noise and sparams at tt and of powerdown at fast, and 6 of wakeup at the crossing with the longest wake-up, into doc/mismatch.md |
| `make p1db` | outside CI: input P1dB and IP3 of the transistors from a power sweep and two tones at tt and slow, into doc/p1db.md |
| `make time-domain` | outside CI: the supply tone as a transient envelope at the three corners, a square wave on the supply, TDD cycling at tt and at ss, 1.6 V and -40 C, short power-downs, the receive slot and the power-down entry at fast, on the drawn core, into doc/time-domain.md |
| `make model` | compiles the Verilog-A model into build/model/ and runs the model bench at tt |
| `make model-sweeps` | outside CI: input P1dB against frequency and a two-tone test on the model at each corner, into doc/model-sweeps.md |
| `make datasheet` | doc/datasheet.md, its plots in doc/datasheet/ and the Touchstone files in doc/touchstone/, from the last `signoff run signoff/urbix.toml`, or from the run folder given as `RESULTS=` |
| `make routes` | outside CI: the estimated inductance of the core's routes, and sparams on the extracted core with it, into doc/routes.md |

`make corners`, `make mismatch` and `make p1db` take `URBIX_CORES` (two unless set) as the cores for each `signoff sim`. Every target that simulates draws the core first. The project needs the `signoff` command, ngspice, OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT`, a Python with the klayout module (`$PYTHON_EXE`, or python3) for the layout and the kit's KLayout decks, and Python 3 with the packages in requirements.txt. Only a run whose last line reads SIGNOFF PASS is signed off. Every row of signoff/urbix.toml and signoff/urbix_core.toml is built, so `make test` fails unless both end SIGNOFF PASS. A configuration added later may end SIGNOFF OPEN while its own rows stand in signoff/pending, which `make test` prints. `.ci/run` installs the Python packages (and klayout where the layout's Python lacks it) and runs `make test`.

CI runs `make layout`, `make layout-check`, `make antenna`, `make density` and `make spacing` (through `make test`). `signoff run` extracts the core itself, and its model bench compiles the model with OpenVAF into its own run folder at each corner. After the run, CI runs `make datasheet` on its output. On a clean clone with no run, `make datasheet` first runs `signoff run signoff/urbix.toml` itself. `make extract` and `make model` are not run by CI, and each works on a clean clone: `make model` draws the core, compiles model/urbix_lna.va into build/model/ and runs the model bench at tt.

## Benches

Each bench is a plain ngspice deck in benches/, except `supply`, `model` and `receive_slot`, which are Python command benches. Stage currents are always read as the currents of Ld1 and Ld2. p1db and two_tone run only from `make p1db`, and the time-domain benches only from `make time-domain`.

| Bench | What it runs | Figures |
|---|---|---|
| sparams | two AC runs with 50 ohm ports, 1 to 60 GHz in 0.1 GHz steps | s21_min_db, s11_max_db, s22_max_db, s21_28g_db, k_min, delta_max, s21_peak_ghz, and the stage currents at the operating point |
| noise | `.noise` with a noiseless 50 ohm source, NF referred to 290 K | nf_28g_db, nf_min_band_db, nf_max_band_db |
| function | 1 us supply ramp with en high, a check that both stage currents moved less than 1% over the last 4 us, then a -40 dBm carrier at 20 us with the step held down only in its window | gain_db, power_mw, powerup_us |
| wakeup | en low at the operating point, en rising at 3 ns with a 50 ps edge through 1 kohm under a -40 dBm carrier, 53 ns; the final gain from AC at the en-high operating point of the same sample | wakeup_ns, gain_before_db, gain_error_30ns_db, ic1_overshoot_pct, ic2_overshoot_pct |
| powerdown | supply ramp with en low; no figure unless iref is within 5% of the same reference started by `.ic` | idd_ua |
| supply | transient with 50 mV at 50 MHz on vcc for both stage-current ripples, Q3's Vbe ripple and both cascode bases' ripple, then AC at eight phases of those currents, set by test currents at each Qref collector | s21_ripple_db, sideband_dbc, ic1_ripple_pct, ic2_ripple_pct, q3_vbe_ripple_mv, cb1_ripple_mv, cb2_ripple_mv |
| startup | the whole amplifier powered up from a supply ramp, against the same sample started by `.ic` | iref_ratio |
| bias_loop | AC current into each Qref collector, stage current over its DC value; a 2 ns kick there must ring down to 1% within 40 ns, or no figure | peaking_db |
| model | on the transistors: S-parameters and `.noise`, a wake-up transient of 33 ns and a stepped power sweep of 20 ns at 28 GHz; the Verilog-A model's fit; then the model in the same bench (Behavioural model) | s21_error_db, ip1db_dbm, and the transistors' and model's S21, S11, noise figure, input P1dB and wake-up |
| p1db | twelve transients of 20 ns from the operating point at 28 GHz, -40 to -14 dBm available, the gain from the fundamental of the last 2 ns of each | ip1db_dbm, gain_small_db, compression_20dbm_db |
| two_tone | three transients of 22 ns from the operating point, two tones at 27.75 and 28.25 GHz of -35, -30 and -25 dBm each from 50 ohm, the products over the last 4 ns | iip3_dbm (at -30 dBm a tone), im3_slope_db_per_db, and the gain, IM3 and IP3 at each level |
| supply_envelope | 50 and then 100 mV at 50 MHz on vcc under a -40 dBm carrier, 30 ns each at 2 ps steps, the sidebands over the last 20 ns | upper and lower sidebands, gain change and phase modulation at each amplitude |
| supply_square | a +-50 mV square wave at 100 MHz with 100 ps edges on vcc, 23.5 ns with and without the carrier | the gain step after each edge and its duration, the spike in the first 0.5 ns, the 100 MHz sidebands |
| tdd | en 200 ns on and 200 ns off for ten edges from the en-low operating point, against the en-high operating point | each stage current at the end of each on-period, the creep per cycle, stage 1's overshoot at each edge, the gate line's Vsg error |
| enable_glitch | en low for 10 ns without carrier, then for 2 ns under the carrier | stage 1's overshoot after the 10 ns power-down, stage 2's peak current and the gain's excursion and recovery after the glitch |
| powerdown_entry | en falling from the en-high operating point at fast, 405 ns | the time until the supply current stays under 10 uA, its mean over the first 200 ns |
| receive_slot | a 10 us transient after en rises, then AC at the stage currents of six times, as the supply bench does | the stage currents and the gain at each time, the gain's drift over the slot |

`.ci/run` on a clean clone with an empty HOME and nothing beside it, with the measurement tests, the layout's current-density, antenna and density checks, the whole `signoff run` of both configurations with all three planted faults, and `make datasheet`, took 28.7 minutes of wall time and 196 minutes of CPU on 8 cores with nothing else running. The spec check of signoff/urbix.toml took 1548 s of it. That run was of commit 6149d8d, and the commit that wrote this sentence changed only the README.

## Behavioural model

model/urbix_lna.va models the whole amplifier for runs that are too long on transistors and for system simulation: a shunt pad capacitance and a series R, L and C at the input, a band-pass gain driven by the input's series current, a cubic loss that levels off and a clip, fitted to the transistors' P1dB and to the IP3 that their compression at low drive implies, a supply current that follows the drive, a parallel tank behind a blocking capacitor at the output, three noise sources, and a wake-up that is a first-order state driven by en. The model bench fits every parameter to the transistors at the corner that signoff gives and then runs the model in the same 50 ohm bench, so the row model_s21 compares the model with the extracted core at tt, slow and fast in every CI run. The model, its fit and its limits are described in Behavioural model, and `make model-sweeps` records input P1dB against frequency and a two-tone test on the model (Model sweeps).

Urbix has no digital logic. en comes from the bench, and its inverter is a transistor part of the core, so there is no logic bench, OpenROAD flow or logic fault.

## Planted faults

Each fault is a deliberate bug in a patch under tests/faults/, which signoff applies to a copy of the project and builds with `make layout`. The fault is caught when the row or check named fails in that copy.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| ipu_switch_polarity | signoff/urbix.toml | the I_pu switches' gates on en instead of enb, in the mirror netlist and the layout alike, so that LVS still matches | spec:s21_band on the extracted core |
| input_pad_capacitance | signoff/urbix.toml | the input pad given 300 fF instead of 30 fF in the top level | spec:nf_28g |
| qc_clamp_unconnected | signoff/urbix_core.toml | the Via1 that joins mirror 2's Qref-collector clamp (XMcq) to the qc bar left out of the layout | lvs |

The input pad fault moves the model as well, because the model follows the transistors. With the patch applied to a copy, the model bench at tt (3 dB power steps, as the bench then stood) printed an S21 at 28 GHz of 15.81 dB and a noise figure of 6.36 dB on the model, against 18.73 and 2.87 dB without it, and the transistors' noise figure of 6.22 dB.

## Route inductance

Magic extracts capacitance only, so the benches see no inductance in the core's routes. Each lumped inductor of the top level (Lb, Le, Ld1, Le2, Ld2) is the whole inductance that its stage needs from the core's port, so the inductance of the route inside the core is counted in it, and the inductor to draw outside the core is the lumped value less the route's estimate. The estimates are worked by hand from the drawn sizes, with Grover's formula for a straight bar, taking a third of it for a strap that the cells tap evenly and that is fed at one end, and a sixth of each half's in parallel for one fed in the middle. Of Lb's 400 pH, 9 pH is the base strap b1; of Le's 60 pH, 9 pH is the emitter strap e1; of Ld1's 200 pH, 53 pH is the collector strap and drop o1; of Le2's 65 pH, 4 pH is e2; and of Ld2's 260 pH, 31 pH is o2. Stage 2's base strap (26 pH) lies between Cc and the bases, where no lumped part is. `make routes` puts it in series with the eight bases and puts the estimated top-plate routes (11 pH) in series with each cascode-base cmim and 7 pH with each decoupling cmim, then runs sparams on the extracted core with and without them (record: Route inductance of the drawn core). With them the least in-band S21 moves from 18.40 to 18.53 dB at tt, from 16.52 to 16.74 dB at slow and from 19.91 to 19.93 dB at fast, S11 stays under -11.3 dB, and the least K rises from 4.91 to 6.02, 7.65 to 8.91 and 3.10 to 4.06.

## Layout

The core is drawn by layout/urbix_core.py, a KLayout script run with the klayout Python module. It copies the kit's fixed npn13G2 cell, places the SG13_dev PCells (rsil, cmim, nmos, pmos, ptap1, ntap1 and via_stack) and draws every wire itself, with no router. Each block has its own function, called in turn by `draw`. `layout/urbix_core.py --check` also probes the drawn metal at the points where the script expects a given net, and reports every net that falls into pieces and every pair of nets that meet. It takes seconds and catches most shorts before LVS.

![urbix_core as drawn](doc/urbix_core.png)

The core is 360.5 by 314.6 um (0.1134 mm2). The RF path runs along the lower edge from left to right: rfin over Cin, in1, stage 1's rows, the o1 drop, vb2, Cc, stage 2's rows, the o2 drop, and Cout with rfout. Each input row lies 9.6 um from the edge with its cascode row 7.6 um behind it, and the cells sit at a pitch of 7.1 um. Stage 1's input row holds a dummy, nine input cells, mirror 1's Qref pair, nine input cells and a dummy, with a cascode above every input cell. Stage 2's holds a dummy, four input cells, mirror 2's Qref pair, four input cells and a dummy, with cascodes above its four inner input cells. The dummies are shorted to vss, and LVS drops them. b1 is labelled on its base strap beside e1, below the Qref pair, so that no base is more than 75 um from it.

Above the rows, one row of six cmims lies on the ground sheet. From the left they are mirror 1's pole cmim (51.6 um), stage 1's two cascode-base cmims, stage 1's decoupling cmim over the o1 drop and Cc, stage 2's first cascode-base cmim, and stage 2's decoupling cmim over the o2 drop and Cout. Stage 2's second cascode-base cmim is stacked on its first, with the top plates joined. Every cascode base reaches a cmim through a TopMetal1 rise of 19 um, and no cascode is more than 18 um along its base bar from a rise. Rd1 lies along the load track with its vcc end under a finger of stage 1's decoupling cmim, and its o1 end drops on Metal1 onto the nearest cascode's collector pad.

The head and both mirrors fill the rest. Their cmims form the middle of the core: the four 73 um filter cmims (two over the head, two in the row above beside the second gate-line cmim) and both gate-line cmims share one TopMetal1 plate at vf. The right column holds mirror 2's two pole cmims over its mirror, the second gate-line cmim and the release-delay cmim. Mirror 2's bypass cmim and both C_B cmims stand in a column beside stage 2's stacked cascode-base cmim, and mirror 1's bypass cmim sits in the lower bank over its Qref pair, above stage 1's second cascode-base cmim, which is 40.4 um tall to leave it room, and Ck sits above the first gate-line cmim. The top left and top middle of the core hold no cmim and are left for the chip's fill. The devices lie under the cmims and are wired on Metal1 to Metal4, because Metal5 carries the cmims' bottom plates. The ground sheet on Metal5 covers the band under the stages' cmims, and straps carry it up to every cmim on vss above, so that Metal5 stays under its maximum density. Gate-line islands lie under the gate-line cmims and Ck, and smaller islands carry each top plate down through a TopMetal1 tab.

| Block | Place (x, y in um) |
|---|---|
| output row: mirror 1's I_pu switch, I_pu and I_ref outputs, the 22-unit diode stack, the 11-unit replica and XMdumv, in one vf well | x 88 to 206, y 95.5 to 106.5 |
| output row: mirror 2's I_ref and I_pu outputs and I_pu switch, in a second vf well | x 242 to 313, y 95.5 to 106.5 |
| mirror 1: R_C (25 segments, over an n-well tied to vb1) beside R_B, R_S, the follower, the I_ref switch and both clamps | x 20 to 126, y 33 to 84 |
| mirror 2: R_C (over an n-well tied to vb2), R_S, the follower, the I_ref switch and both clamps | x 248 to 297, y 36 to 84 |
| head: enable inverter, start-up sink and pull-down, charge cancellers, on tracks between an NMOS and a PMOS row, with XRf above (x 52 to 186, y 146 to 152) | x 52 to 186, y 115 to 152 |
| release delay: XRq, its two inverters and XMant, the NMOS whose drain is enbd's antenna diode | x 322 to 352, y 112 to 164 |

Each output array has a shorted dummy unit (11/1 um, every terminal on vf) at each end, and the diode stack and its replica sit between the two mirrors' arrays. The I_ref outputs and the stack are built of one 11 um by 1 um unit, and the I_pu outputs of 11 um by 0.5 um fingers. Every n-well has its own ntap1 tie, and ptap1 rows tie the substrate to vss beside every NMOS group and in six more places under the cmims.

| Port | Metal | Place |
|---|---|---|
| rfin | TopMetal2 | lower edge, x 2 to 28 um, over Cin |
| in1 | TopMetal1 | lower edge, x 30 to 34 um |
| b1 | TopMetal1 | lower edge, the base strap from x 51.6 to 189.5 um, labelled at x 113 um |
| e1 | TopMetal2 | lower edge, x 115.5 to 125.5 um |
| o1 | TopMetal2 | lower edge, x 193 to 198 um |
| vb2 | Metal3 | lower edge, x 210 to 212 um |
| b2 | TopMetal1 | lower edge, x 219 to 232 um below Cc, on along stage 2's base strap |
| e2 | TopMetal2 | lower edge, x 274 to 284 um |
| o2 | TopMetal2 | lower edge, x 314.5 to 319.5 um |
| rfout | TopMetal1 | lower edge, x 333 to 351 um |
| vcc | TopMetal2 | the bus at y 24.2 to 29 um, labelled at x 200 um |
| vss | Metal5 | the ground sheet, from y 31.4 to 89.2 um and on up under every cmim on vss |
| en | Metal3 | left edge, y 111.2 um |
| iref | Metal3 | left edge, y 106.9 um (the gate line) |

A deck reaches an inner net of the drawn core by its schematic path (`xcore.xm1.qc`), which signoff rewrites to `xcore.xm1_qc` in plain decks. The layout labels xm1_qc, xm1_qb, xm2_qc and xm2_qb on Metal2 at y 24 um on the Qref lines. A command bench writes its own decks and must choose the name itself, as benches/supply.py does.

The blocks meet at these places.

| Net | Where |
|---|---|
| xm1_qc, xm1_qb | Metal2 lines up from the Qref pair at x 119.05 and 122.05 um, to the follower's gate (y 74) and the pole cmim (Metal3 at y 76), and to R_C (Metal3 at y 33) and the bypass cmim's top plate (a Metal3 stub at y 78 to a drop at x 137.5 um) |
| xm2_qc, xm2_qb | the same at x 277.55 and 280.55 um, the pole cmims reached through a drop at x 300 um |
| vb1 | R_B's upper end at x 36, y 53 um, joined to R_C and on in Metal2 at y 63.5 to the follower, and from the I_pu switch in Metal3 at y 83.2 to the bypass cmim's bottom plate |
| vb2 | the Metal3 line from the lower edge, along y 39.5 um to mirror 2 |
| vcc | a TopMetal1 tab on stage 1's decoupling cmim, dropped at x 199, y 90.7 um through a 4 by 4 stack to a 2.5 um Metal4 rise, and a 2.5 um Metal3 track at y 149 to R_f's vcc end at x 184 |
| vf | R_f's vf end at x 53.2 um, straight down on 2.5 um of Metal4 onto a 2.6 um Metal3 bus along the output row at y 97, and three drops from the filter plate at y 91.4 um (x 60, 130 and 175) onto the same bus |
| iref | a Metal2 and Metal3 bus along the output row at y 106.9, up to the gate-line islands at x 160 and 305 |
| en, enb, enq | Metal3 tracks at y 111.2, 110.2 and 112.2 um over the output row, with Metal4 drops to each mirror's switches and clamps |

The core passes the kit's DRC deck and matches spice/urbix_core.spice in LVS (110 devices after merging, 69 nets), both in `signoff run signoff/urbix_core.toml`. The layout's extraction holds 269 MOS instances (one for each finger), 56 npn13g2, 24 cmim and 50 rsil segments. It also holds 50 nets that no device touches, one under each rsil segment, which signoff ties to ground through 1e15 ohm: the extraction keeps each resistor body's poly as a conductor of its own, and the kit's rsil model already carries the body's capacitance (note: rsil bodies as floating nets in the extracted core). Taking them out of the sparams deck at tt moved the least in-band S21 by 0.02 dB.

### Checks that signoff does not make

`signoff` checks neither current density, antennas nor metal density, and the kit's DRC deck that it runs passes two wide lines side by side at the plain minimum space, so the project checks these itself, and CI runs all four. The current-density pass of `layout/urbix_core.py --check` (`make layout-check`) measures every wire section and via stack that the script marks on a path carrying a stage, mirror or supply current, on the flattened drawing, and holds it to the SG13G2 Process Specification's maximum current densities (section 2.15, 11 years at 105 C) at the fast corner's currents. It fails on any use over 100%, and writes its table into Current density of the drawn core. The greatest use is 70%, in one strip of mirror 2's I_ref switch. `make antenna` runs the kit's antenna rules on one thread and fails on any violation. enbd, which XRq leaves with no diffusion, has the drain of XMant as its diode. `make density` runs the kit's density rules on the core alone and records every layer in Metal density of the core. Metal5 is 57.8% of the macro (M5.k, at most 60%) and TopMetal1 54.4% (TM1.d, at most 70%), and every other maximum holds as well, because the chip's fill can't lower a maximum. The minimum-density rules (AFil.g for Activ, GFil.g for GatPoly, M1.j to M4.j for Metal1 to Metal4, and TM2.c for TopMetal2) are not met by the macro alone and are met by the chip's fill, which fills the macro with the chip around it. The core holds 59,524 um2 of MIM, so two instances fit under the kit's recommended total for a chip (MIM.gR, 174,800 um2). `make spacing` measures the kit's rules on the space beside a wide line (M1.e, M1.f, M2.e to M5.f and TM2.bR) with the kit's own values and layers: a space check on each metal, kept where one edge of the pair runs along a line wider than the rule's width for more than the rule's run. The kit's deck writes each of these as a check of the metal against its own wide part, which KLayout shields, so a pair of wide lines passes it at the plain minimum space. On the core as now drawn it finds no violation; the Qref collector bars stand 0.22 um below the input cells' collector bars (M1.e).

Every bench takes two and a half to four times the CPU on the extracted core that it takes on the schematic. The times below are for one bench at tt, run with `signoff sim signoff/urbix.toml BENCH --corner tt --samples 0 -j 1` (and `--schematic` for the second column) under /usr/bin/time, one after another while other runs shared the machine, so they are user and system CPU and not wall time.

| Bench | CPU, extracted core | CPU, schematic |
|---|---|---|
| sparams | 26 s | 8 s |
| noise | 21 s | 7 s |
| function | 220 s | 56 s |
| wakeup | 565 s | 225 s |
| powerdown | 34 s | 11 s |
| supply | 333 s | 104 s |
| startup | 41 s | 13 s |
| bias_loop | 58 s | 17 s |
| model | 447 s | not run |

The model bench's 447 s at tt is from its earlier power sweep of five levels. With the transistors' sweep as now built and the model's two-tone transient it took 516 to 761 s a corner in three repeats of `signoff sim signoff/urbix.toml model --corner C --samples 0 -j 1` on a shared machine, and it was not run on the schematic.

Magic extracts each MOS finger as an instance of its own, so the extracted core holds 269 MOS instances where the schematic holds 63. In a trial on the function deck, merging the parallel fingers back into one instance each cut the run from 193 s to 74 s. The 50 floating resistor-body nets, with their capacitors, cost about a third of the run, and the other wiring capacitors cost nothing measurable (the same trial). The outputs and followers keep the schematic's finger widths all the same, because wider fingers move the mirror currents in the kit's PSP card (by 2% for followers of 36 um fingers).

## Files

| Path | Contents |
|---|---|
| spice/urbix_stage1.spice, urbix_stage2.spice | the two RF stages |
| spice/urbix_mirror.spice | the shared bias head and the beta-helper mirror |
| spice/urbix_core.spice | the core: both stages, both mirrors, Cin, Cc, Cout, the enable inverter |
| spice/urbix_ref.spice | the PTAT reference |
| spice/urbix_lna.spice | the top level: pads, lumped inductors, ground return and supply path around the core |
| spice/passives.spice | lumped inductor and pad models, Q = 15 at 28 GHz |
| benches/ | the benches named above, p1db.sp for `make p1db`, and core_sparams.sp, the sparams deck of the drawn core |
| layout/urbix_core.py | the script that draws the core; with `--png` it writes doc/urbix_core.png, and with `--check` it probes the drawn nets and their current density |
| layout/current_density.py | the current-density pass: the kit's limits, and the measurement of sections and cuts on the flattened drawing |
| measure/ | measurement code for the benches' post commands, tested in tests/ |
| scripts/ | `make tables`, `make size`, `make corners`, `make mismatch`, `make p1db`, `make routes`, `make model-sweeps`, `make datasheet`, `make antenna`, `make density` and `make spacing` (kit_rules.py), and results.py, the results table |
| tables/ | generated by `make tables` (scripts/tables.py) |
| signoff/ | urbix.toml and urbix_core.toml, the locked limits of each (copies) and the open items (pending) |
| tests/faults/ | planted faults, each a deliberate bug applied to a copy by signoff |
| model/urbix_lna.va | the Verilog-A model, for OpenVAF |
| doc/design_review.rst | the design review's findings and how each is covered |
| doc/corners.md, mismatch.md, p1db.md, routes.md, model-sweeps.md, time-domain.md | generated by `make corners`, `make mismatch`, `make p1db`, `make routes`, `make model-sweeps` and `make time-domain`, each naming its runs |
| doc/current-density.md, doc/density.md | generated by `make layout-check` and `make density` |
| doc/model.md | the behavioural model, its fit and its limits |
| doc/datasheet.md, doc/datasheet/, doc/touchstone/ | generated by `make datasheet`: the datasheet, its plots and the S-parameters of each corner as Touchstone files |
| doc/notes/ | one note for each design failure met, with its cause and fix |
