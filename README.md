# Urbix

Urbix is a 28 GHz receive low-noise amplifier hard macro on IHP SG13G2, one for each element of a 5G millimetre-wave phased-array small cell. It gives at least 13 dB of gain and at most 4.5 dB of noise figure from 26.5 to 29.5 GHz, powers down in every transmit slot and is back at full gain within 30 ns of `en` rising. It shares a 1.5 V rail (1.4 to 1.6 V) with the beam-steering registers, so its gain must not follow noise on that rail.

```
rfin-pad-Cin-in1-Lb-b1-[Q1 x18 / Q2 x9]-o1-Ld1-vcc             [Q3 x8 / Q4 x4]-o2-Ld2-vcc
             |          |       e1-Le-gnd  |                     |      e2-Le2-gnd   |
            R_B        ...                 Cc----b2-Lch2-vb2-----+                  Cout-pad-rfout
             |                                        |
            vb1 <- [mirror 1: Qref x2, beta helper]   +-- [mirror 2: Qref x2, beta helper]
                         ^            shared head: RC filter, PMOS diode, gate line
vcc -[urbix_ref: PTAT beta multiplier]- iref -^                                  en -> inverter -> enb
|<---------------- urbix_core: both stages, both mirrors, Cin, Cc, Cout, inverter ---------------->|
```

Stage 1 is an inductively emitter-degenerated npn13G2 cascode whose cell count and current were chosen so that its optimum noise source impedance and its input impedance are both near 50 ohm (`make size`). Stage 2 is a cascode with a damped tuned load and a series-C output match. Each stage is biased by a beta-helper mirror whose reference transistor Qref (two cells at the stage's current density) is held by an lv PMOS follower, and the whole bias follows a PTAT reference, so each stage's transconductance stays nearly flat from -40 to 85 C. In power-down the mirror's series switches cut the stage currents and clamps hold the Qref collector and the bias node at ground, while the reference, the gate line and every filter capacitor stay charged.

## Results

Every figure below is from `signoff run signoff/urbix.toml` on the schematic netlists (the core is drawn only in part, so nothing is extracted). The corners are tt (1.5 V, 27 C), slow (ss, 1.4 V, -40 C, passives and HBT at wcs) and fast (ff, 1.6 V, 85 C, bcs). The table is printed by `scripts/results.py` from that run's folders. Power is held to the specification at tt only.

| Figure | Unit | tt | slow | fast |
|---|---|---|---|---|
| Gain at 28 GHz after a supply ramp (function.gain_db) | dB | 22.56 | 19.91 | 24.64 |
| Power, amplifying (function.power_mw) | mW | 13.16 | 8.95 | 18.27 |
| Bias settled to 1% after a 1 us supply ramp (function.powerup_us) | us | 11.9 | 6.1 | 12.5 |
| S21, least in 26.5 to 29.5 GHz (sparams.s21_min_db) | dB | 22.18 | 19.64 | 24.04 |
| S21 at 28 GHz (sparams.s21_28g_db) | dB | 22.62 | 19.98 | 24.69 |
| S11, greatest in band (sparams.s11_max_db) | dB | -17.4 | -21.4 | -13.3 |
| S22, greatest in band (sparams.s22_max_db) | dB | -11.2 | -13.5 | -9.8 |
| Rollett K, least in 1 to 60 GHz (sparams.k_min) |  | 13.15 | 23.93 | 7.49 |
| Rollett delta, greatest in 1 to 60 GHz (sparams.delta_max) |  | 0.860 | 0.855 | 0.862 |
| Stage 1 current (Ld1) (sparams.ic1_ma) | mA | 3.72 | 2.72 | 4.79 |
| Stage 2 current (Ld2) (sparams.ic2_ma) | mA | 3.00 | 2.17 | 3.94 |
| Noise figure at 28 GHz (noise.nf_28g_db) | dB | 2.79 | 2.72 | 2.77 |
| Wake-up to within 1 dB (wakeup.wakeup_ns) | ns | 11.5 | 13.9 | 9.7 |
| Gain before the en edge (wakeup.gain_before_db) | dB | -47.6 | -48.9 | -46.0 |
| Stage 1 current overshoot at wake-up (wakeup.ic1_overshoot_pct) | % | 0.6 | 1.7 | 0.2 |
| Stage 2 current overshoot at wake-up (wakeup.ic2_overshoot_pct) | % | 0.4 | 0.6 | 0.0 |
| Supply current in power-down (powerdown.idd_ua) | uA | 3.72 | 2.91 | 5.01 |
| S21 change under the supply tone (supply.s21_ripple_db) | dB | 0.012 | 0.017 | 0.013 |
| Sidebands under the supply tone (supply.sideband_dbc) | dBc | -61.2 | -57.6 | -62.3 |
| Stage 1 current ripple under the tone (supply.ic1_ripple_pct) | % | 0.45 | 0.59 | 0.39 |
| Stage 2 current ripple under the tone (supply.ic2_ripple_pct) | % | 0.10 | 0.28 | 0.02 |
| Reference after a ramp over .ic start (startup.iref_ratio) |  | 0.9996 | 0.9996 | 0.9996 |
| Reference current (startup.iref_ua) | uA | 0.944 | 0.671 | 1.249 |
| Bias-loop peaking (bias_loop.peaking_db) | dB | 0.00 | 0.00 | 0.04 |

In 20 fixed-seed mismatch samples at tt the least in-band S21 was 20.79 dB and the power at the sparams operating point lay between 11.4 and 14.3 mW, and in 20 samples at slow the reference ratio lay between 0.9996 and 0.9997. The stretch row on noise (3.5 dB at tt) is met at 2.79 dB. The gain 30 ns after en rises is within 0.07 dB of its final value at the three corners (wakeup.gain_error_30ns_db), and Q3's Vbe ripple under the supply tone is 0.018 to 0.059 mV (supply.q3_vbe_ripple_mv). The model rows are not measured because the model is not built yet.

## Running it

| Command | What it does |
|---|---|
| `make test` | the test command: measurement tests, `signoff run` on every configuration in signoff/, then the open items |
| `make bench` | the benches alone, through `signoff run signoff/urbix.toml --only spec` |
| `signoff sim signoff/urbix.toml BENCH --corner tt` | one bench at one corner while designing |
| `make tables` | npn13G2 unit-cell tables (fT, gm, NFmin, Rn, Zopt) over current at each corner, into tables/ |
| `make size` | stage-1 sizing from the tables, then the sparams bench at slow |
| `make layout` | draws the core into build/gds/urbix_core.gds |
| `make extract` | the core's extracted netlist, into build/extracted/urbix_core.spice (fails until the mirrors are drawn) |

The project needs the `signoff` command, ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with the packages in requirements.txt. Only a run whose last line reads SIGNOFF PASS is signed off. While parts are missing the run ends SIGNOFF OPEN, and every open item is listed with its reason in signoff/pending, which `make test` prints. `.ci/run` installs the Python packages and runs `make test`.

`make model` and `make datasheet` are not built yet and exit with an error.

## Benches

Each bench is a plain ngspice deck in benches/, except `supply`, which is a Python command bench. Stage currents are always read as the currents of Ld1 and Ld2. The CPU times are for one corner on this machine, measured with `signoff sim` one bench at a time.

| Bench | What it runs | Figures | CPU at one corner |
|---|---|---|---|
| sparams | two AC runs with 50 ohm ports, 1 to 60 GHz in 0.1 GHz steps | s21_min_db, s11_max_db, s22_max_db, s21_28g_db, k_min, delta_max | 4 s |
| noise | `.noise` with a noiseless 50 ohm source, NF referred to 290 K | nf_28g_db | 3 s |
| function | 1 us supply ramp with en high, a check that both stage currents moved less than 1% over the last 4 us, then a -40 dBm carrier at 20 us with the step held down only in its window | gain_db, power_mw | 30 s |
| wakeup | en low at the operating point, en rising at 3 ns with a 50 ps edge through 1 kohm under a -40 dBm carrier, 53 ns; the final gain from AC at the en-high operating point of the same sample | wakeup_ns, gain_before_db, gain_error_30ns_db, ic1_overshoot_pct, ic2_overshoot_pct | 185 s |
| powerdown | supply ramp with en low; no figure unless iref is within 5% of the same reference started by `.ic` | idd_ua | 7 s |
| supply | transient with 50 mV at 50 MHz on vcc for both stage-current ripples and Q3's Vbe ripple, then AC at eight phases of those currents, set by test currents at each Qref collector | s21_ripple_db, sideband_dbc, ic1_ripple_pct, ic2_ripple_pct, q3_vbe_ripple_mv | 46 s |
| startup | the whole amplifier powered up from a supply ramp, against the same sample started by `.ic` | iref_ratio | 9 s |
| bias_loop | AC current into each Qref collector, stage current over its DC value; a 2 ns kick there must ring down to 1% within 40 ns, or no figure | peaking_db | 9 s |

`.ci/run` on a clean clone, with the measurement tests, the whole `signoff run` and the planted fault, took 3.5 minutes of wall time and 17 minutes of CPU on 8 cores.

## Layout

The core is drawn by layout/urbix_core.py, a KLayout script run with the klayout Python module. It copies the kit's fixed npn13G2 cell, places the SG13_dev PCells (rsil, cmim, nmos, pmos, ptap1, ntap1 and via_stack) and draws every wire itself, with no router. Each block has its own function (`input_block`, `stage`, `coupling_cap`, `resistors`, `cap_bank`, `vcc_net` and `inverter`), called in turn by `draw`. The mirrors and the head are not drawn yet. They will get a function of their own that draws above y = 91 um and meets the nets listed below.

![The drawn part of urbix_core, the lower 113 um](doc/urbix_core.png)

The core is 351 by 341 um (0.1197 mm2). The RF path runs along the lower edge from left to right: rfin over Cin, in1, the stage-1 rows, the o1 drop, vb2, Cc, the stage-2 rows, the o2 drop, and Cout with rfout. Each input row lies 9.6 um from the edge with its cascode row 7.6 um behind it, and the cells sit at a pitch of 7.1 um. Stage 1's input row holds a dummy, nine input cells, the two Qref cells of mirror 1, nine input cells and a dummy, with a cascode above every input cell. Stage 2's holds a dummy, four input cells, mirror 2's Qref pair, four input cells and a dummy, with cascodes above its two outer pairs. The dummies are shorted to gnd, and LVS drops them.

Below each input row the base strap (TopMetal1, 4.2 um) runs along the edge, and each base reaches it through its own via stack. The emitter plate (TopMetal2, 5.2 um) covers the row and reaches the edge in one 10 um finger below the Qref pair. The collector strap (TopMetal2, 3.8 um) runs above each cascode row to a 5 um drop at the stage's right end. Behind the rows, the load resistors and cascode-base feeds lie on three tracks under the vcc bus (TopMetal2), and behind those is one row of six 56.6 um cmims on a gnd Metal5 sheet. From the left they are a decoupling cmim over Cin, stage 1's two cascode-base cmims, the second decoupling cmim over the o1 drop and Cc, and stage 2's two. Each cascode base reaches its cmims through TopMetal1 rises about 17 um long, and no cascode is more than 18 um along its base bar from a rise. Every ground is the one gnd net, tied to the substrate by ptap columns at both ends of each stage and by the inverter's tap. The region above y = 91 um (351 by 250 um) is left for the head and the two mirrors, with the enable inverter at its lower edge.

| Port | Metal | Place |
|---|---|---|
| rfin | TopMetal2 | lower edge, x 2 to 28 um, over Cin |
| in1 | TopMetal1 | lower edge, x 30 to 34 um |
| b1 | TopMetal1 | lower edge, x 36 to 40 um, the left end of the base strap |
| e1 | TopMetal2 | lower edge, x 116 to 126 um |
| o1 | TopMetal2 | lower edge, x 193 to 198 um |
| vb2 | Metal3 | lower edge, x 210 to 212 um, and up to the mirror region |
| b2 | TopMetal1 | lower edge, x 219 to 232 um, below Cc |
| e2 | TopMetal2 | lower edge, x 274 to 284 um |
| o2 | TopMetal2 | lower edge, x 314.5 to 319.5 um |
| rfout | TopMetal1 | lower edge, x 333 to 351 um |
| vcc | TopMetal2 | the bus at y 24 to 29 um |
| gnd | Metal5 | the sheet under the cmims, y 31 to 89 um |
| en | Metal4 | left side, y 97 um |
| iref | Metal3 | left side, y 120 um, a stub until the head is drawn |

A deck reaches an inner net of the drawn core by its schematic path (`xcore.xm1.qc`), which signoff rewrites to `xcore.xm1_qc`. The layout must label that net in the top cell with the instance path and net joined by underscores (`xm1_qc`) on its metal's pin purpose. The labels `xm1.qc` and `xm1/qc` extract to the same name, and a net with no label gets a generated name that no probe reaches. The mirror region meets the rest of the core at these nets.

| Net | Where it meets the mirror region |
|---|---|
| xm1_qc, xm1_qb | Metal2 at x 119.05 and 122.05 um, ending at y 92 um, labelled |
| xm2_qc, xm2_qb | Metal2 at x 277.55 and 280.55 um, ending at y 92 um, labelled |
| vb1 | the far end of XRB, Metal1 at x 32 um, y 147 um, labelled |
| vb2 | Metal3 at x 210 to 212 um, ending at y 92 um |
| en, enb | the inverter at x 189 to 196 um, y 90 to 104 um (enb on Metal1, labelled) |
| vcc | TopMetal2 straps at x 40 to 50 um (to y 89 um) and x 190 to 200 um (to y 104.5 um) |
| gnd | the upper edge of the Metal5 sheet, y 89.2 um, along the whole width |
| iref | the Metal3 stub at the left side |
| vf | nothing drawn yet: it stays inside the head and the mirrors |

The drawn part passes the kit's DRC deck. signoff/urbix_core.toml, the core's own configuration, ends OPEN until the mirrors and the head are drawn and the estimated wire loads leave the schematics (signoff/pending).

## Files

| Path | Contents |
|---|---|
| spice/urbix_stage1.spice, urbix_stage2.spice | the two RF stages |
| spice/urbix_mirror.spice | the shared bias head and the beta-helper mirror |
| spice/urbix_core.spice | the core: both stages, both mirrors, Cin, Cc, Cout, the enable inverter |
| spice/urbix_ref.spice | the PTAT reference |
| spice/urbix_lna.spice | the top level: pads, lumped inductors, ground return and supply path around the core |
| spice/passives.spice | lumped inductor and pad models, Q = 15 at 28 GHz |
| benches/ | the benches named above, and core_sparams.sp, the sparams deck of the drawn core |
| layout/urbix_core.py | the script that draws the core |
| measure/ | measurement code for the benches' post commands, tested in tests/ |
| scripts/ | `make tables`, `make size` and the results table |
| tables/ | generated by `make tables` (scripts/tables.py) |
| signoff/ | urbix.toml and urbix_core.toml, the locked limits of each (copies) and the open items (pending) |
| tests/faults/ | planted faults, each a deliberate bug applied to a copy by signoff |
| doc/design_review.rst | the design review's findings and how each is covered |
| doc/notes/ | one note for each design failure met, with its cause and fix |
