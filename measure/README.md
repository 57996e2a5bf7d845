# Measurement package

The `measure` package turns the tables that a bench deck writes with ngspice into the figures that signoff judges. A bench names it as its post command, for example `post = "python3 -m measure.post sparams"`. signoff runs that command from the project root with `SIGNOFF_DIR` set to the run folder. It prints one `name = number` line for each figure. When an input is missing or malformed it prints no figure at all, names the file and the fault on stderr, and exits with status 1.

The numerics use NumPy only. The tests run with `python3 -m pytest -q tests` from the project root.

## Writing a deck for it

Every table is written by `wrdata` after these two settings, so that the first line holds the names and all vectors share one scale column:

```
set wr_singlescale
set wr_vecnames
```

A complex vector takes two columns of the same name (real, imaginary). A noise deck also needs `set sqrnoise`, because ngspice otherwise writes noise densities in V/sqrt(Hz). The reader refuses values that only make sense in those units. Parameter files hold `name = value` lines and can be written from the control section:

```
echo "amplitude = 6.32e-3" > wakeup.par
echo "frequency = 28e9" >> wakeup.par
echo "edge = 5.025e-9" >> wakeup.par
```

Values may carry SPICE scale factors (28g, 6.32m). Lines starting with `#` or `*` are skipped.

## Benches

| Bench | Files in the run folder | Figures |
|---|---|---|
| sparams | `port1.txt` and `port2.txt`: scale `frequency`, complex `v(p1)` and `v(p2)`, the DUT's port voltages with port 1 driven (run 1) and with port 2 driven (run 2). The driven port has an EMF of 1 V (`ac 1`) behind 50 ohm and the other port is loaded by 50 ohm. The sweep must reach from 1 to 60 GHz and both runs must share it. | `s21_min_db`, `s11_max_db`, `s22_max_db` over 26.5 to 29.5 GHz, `s21_28g_db`, `k_min` and `delta_max` over 1 to 60 GHz, and `s21_peak_ghz`, the sweep point of greatest S21 over 1 to 60 GHz |
| noise | `noise.txt`: scale `frequency`, `inoise_spectrum` in V^2/Hz referred to a 1 V EMF behind a noiseless 50 ohm resistor (`noisy=0`), covering 26.5 to 29.5 GHz | `nf_28g_db`, `nf_min_band_db`, `nf_max_band_db` |
| wakeup | `wakeup.txt`: scale `time`, `v(rfout)` and `v(en)`. `final.txt`: scale `frequency`, complex `v(rfout)` from AC at the en-high operating point with a 1 V EMF behind 50 ohm. `wakeup.par`: `amplitude` (carrier EMF, V), `frequency` (Hz) and `edge` (midpoint of the en edge, s). | `wakeup_ns`, `gain_before_db`, `gain_final_db`, `gain_end_db`, `overshoot_db`, `gain_error_30ns_db`; with the stage currents `ic1` and `ic2` in `wakeup.txt`, also `ic1_overshoot_pct` and `ic2_overshoot_pct` |
| function | `function.txt`: scale `time`, `v(rfout)`, and optionally the stage currents `ic1` and `ic2`. `function.par`: `amplitude` (carrier EMF, V), `frequency` (Hz) and `start` (s), and with the currents `settled` (s, a time before the carrier). | `gain_db`; with the currents, `powerup_us` |
| p1db | `p1db.par`: `frequency` (Hz) and one `emf_N` (V) for each point N dB below 0 dBm available. `p1db_N.txt`: scale `time`, `v(rfout)`, the end of the run at that point. | `ip1db_dbm`, the available input power where the gain has fallen 1 dB below that of the weakest point, interpolated between points, and no figure if the sweep never compresses by 1 dB; `gain_small_db` at the weakest point; `compression_20dbm_db` where a point at -20 dBm exists; and `gain_mNdbm_db` at every point |
| supply_envelope | `supply_envelope.par`: `amplitude`, `frequency` (carrier) and `tone` (Hz). `envelope_50.txt` and `envelope_100.txt`: scale `time`, `v(rfout)`, at least one whole common period of carrier and tone under 50 and 100 mV on the supply. | `upper_Nmv_dbc`, `lower_Nmv_dbc`, `gain_change_Nmv_db` and `phase_Nmv_deg` for N = 50 and 100 |
| supply_square | `supply_square.par` as above with the square wave's frequency as `tone`. `square.txt`: scale `time`, `v(rfout)` and `v(vcc)`, one whole period of the square wave with one rising and one falling edge in it. `bare.txt`: scale `time`, `v(rfout)` of the same run without the carrier. | `step_rise_db`, `step_fall_db`, `step_rise_ns`, `step_fall_ns`, `spike_rise_db`, `spike_fall_db`, `upper_dbc`, `lower_dbc` |
| tdd | `tdd.txt`: scale `time`, `v(en)` with exactly ten edges, the stage currents `ic1` and `ic2`, and `vsg` (vf less the gate line). `tdd.par`: `ic1_final`, `ic2_final` (A) and `vsg_final` (V) at the en-high operating point. | `ic1_end_pct_K`, `ic2_end_pct_K`, `ic1_overshoot_pct_K`, `ic2_overshoot_pct_K` and `vsg_error_mv_K` for each on-period K, `ic1_creep_pct`, `ic2_creep_pct` and `end_worst_pct` |
| enable_glitch | `final.txt` as for wakeup. `powerdown.txt`: scale `time`, `v(en)` with one fall and one rise, `ic1`, `ic2`. `glitch.txt`: the same with `v(rfout)` under the carrier. `enable_glitch.par`: `amplitude`, `frequency` and `glitch` (en's falling edge, s). | `powerdown_ns`, `powerdown_ic1_overshoot_pct`, `powerdown_ic2_overshoot_pct`, `glitch_ns`, `glitch_ic2_peak_ma`, `glitch_ic2_peak_ratio`, `glitch_gain_above_db`, `glitch_gain_under_db`, `glitch_gain_recovery_ns` |
| powerdown_entry | `entry.txt`: scale `time`, `v(en)` falling once, and the supply current `idd`. | `entry_ns`, `idd_mean_200ns_ua`, `idd_end_ua` |

## How the figures are taken

S-parameters come from the port voltages as S11 = 2 V1/E - 1 and S21 = 2 V2/E in run 1, and S22 and S12 likewise in run 2. Band edges are inclusive. A figure at 28 GHz is interpolated linearly in dB between sweep points. The noise figure is 10 log10(1 + inoise/(4 k T0 Rs)) with T0 = 290 K and Rs = 50 ohm.

Transient gains are transducer gains into 50 ohm, 20 log10(2 A_out / amplitude). We resample the record at 64 points per carrier period by cubic interpolation, because linear interpolation shrinks the carrier measurably at ngspice's usual steps. The function bench's gain comes from the largest whole number of carrier periods between `start` and the end of the record.

For the wake-up time the record is demodulated at the carrier and averaged over a sliding window of one period. The final gain is |2 v(rfout)| from `final.txt` at the carrier frequency. `wakeup_ns` runs from `edge` to the start of the last stretch in which the gain stays within 1 dB of the final gain. That stretch must reach the end of the record and last at least 10 ns. The run fails in these cases:

- the gain never comes within 1 dB of the final gain, or is outside the window when the record ends,
- the greatest gain of any window that ends before the edge (`gain_before_db`) is less than 20 dB below the final gain,
- `v(en)` does not rise exactly once, or its midpoint crossing lies more than 0.5 ns from `edge`.

`overshoot_db` is the greatest gain after the edge less the final gain, and `gain_end_db` is the gain of the last window. `gain_error_30ns_db` is the gain of the window centred 30 ns after `edge` less the final gain, so it is negative while the amplifier is still short of its final gain. A record whose windows end before that time fails. A stage current's overshoot is the peak of its one-period running mean after the edge over its mean in the last 3 ns, so the carrier's own swing drops out.

The time-domain benches of `make time-domain` use `measure.timing`. The supply envelope's sidebands come from the DFT over whole common periods, as above, and its gain change and phase modulation are half the peak-to-peak swing of the carrier phasor (a one-period sliding I/Q window) over the same span. The square wave's record is taken less the same run without the carrier, resampled onto a shared grid, so that what the supply edges put on rfout by themselves is not read as gain. Its gain is read against the mean of the last 30% of the span before the next edge. The signed greatest departure within 0.5 ns of an edge is the spike, and after that the step, which lasts until the departure stays under a tenth of it. An on-period's end value is the stage current's mean over the 2 ns that end 1 ns before en's midpoint falls, and a TDD overshoot is the on-period's peak over that value. The creep is the least-squares slope of the end values over the cycles. The power-down entry time runs from en's fall until the supply current stays under 10 uA to the end of the record, which must end under it.

`powerup_us` is the later of the two times after which each stage current stays within 1% of its value at `settled`.

ngspice repeats a time point at some breakpoints, so in a transient table a repeated time keeps its last row. A time that runs backwards, or a repeated frequency, fails.

## Other tools

`measure.sideband` gives the sideband level of a modulated carrier from a waveform (a DFT over whole periods of both carrier and modulation), the sideband level and S21 ripple from S21 at the two extremes of a slow gain modulation, and the amplitude and mean of a tone in a bias current. `measure.worst` picks the least or greatest value over a band and over mismatch samples, with its frequency and sample index. `measure.sideband.periodic_gain` gives the sideband level and S21 ripple from S21 at equally spaced phases of one modulation period, which is what the supply bench (benches/supply.py) uses.

`measure.model_fit` fits the Verilog-A model (model/urbix_lna.va) to the transistors, and the model bench (benches/model.py) calls it. The input impedance from S11 gives a shunt pad capacitance, found by a scan, and a series R, L and C, and the output impedance from S22 gives a series blocking capacitor and a parallel tank, each by linear least squares from 24 to 32 GHz with the columns scaled to f/28 GHz. The gain that these networks leave of S21 is fitted with a band-pass, whose 1/|H|^2 is linear in 1, f^2 and 1/f^2. The fit fails when the band-pass is centred outside 24 to 32 GHz or misses the gain by more than 0.5 dB. The noise densities come from least squares on the source-referred noise with every subset of the three sources, keeping the best with none negative. `response` and `input_noise` give the model's S-parameters and noise from a parameter set, which the tests use to check that a fit returns the parameters that made its input.
