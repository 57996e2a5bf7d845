# Behavioural model

model/urbix_lna.va is a Verilog-A model of the whole amplifier as the system sees it: rfin and rfout at 50 ohm, vcc, vss and en. OpenVAF compiles it for ngspice (OSDI). It is what we use for runs that are too long on transistors, such as input P1dB against frequency and two-tone tests (`make model-sweeps`), and what a system simulation of the array would use. It has no parameters of its own design: the model bench fits every one of them to the transistors at the corner that signoff gives, in the same run, and then simulates the model in the same 50 ohm bench.

## Equations

The model is unilateral (S12 = 0) and reads as a chain of four parts, with the supply current beside them.

| Part | Model | Parameters |
|---|---|---|
| input | pad capacitance in shunt at rfin, then a series R, L and C to ground | cpin, rin, lin, cin |
| gain | the series current i times rt drives a band-pass resonator at 1 ohm, v_x = rt i / (1 + jQ(f/f0 - f0/f)) | rt (50 ohm), f0, q |
| compression | a cubic loss that levels off, u = v_x (1 - soft x / (1 + x^3)^(1/3)) with x = (v_x / vsoft)^2, then a clip, y = on u / (1 + (u / vsat)^6)^(1/6), and a current gm y into the output tank | gm, soft, vsoft, vsat |
| supply | icc_off + (icc_on - icc_off) w + idrive (sqrt(1 + r) - 1), where taudrive dr/dt = y^2 / rdrive - r | icc_on, icc_off, idrive, rdrive, taudrive |
| output | a parallel G, C and L tank, which reaches rfout through a series blocking capacitor | gout, cout, lout, cb |

The resonator and the output tank's inductor are written as gyrators: a node whose voltage is the inductor's current, so the model needs only `ddt` and node voltages, with no integral and no branch of its own for the inductors. The input's series branch is a named branch, because its current drives the band-pass.

Noise is three sources whose densities are fitted to the transistors' noise figure at 50 ohm: a voltage in series with rfin, flat (vn2), a second one that rises as f squared from fnoise (vnr2, from `flicker_noise` with exponent -2), which stands for the first stage's collector noise referred to the input through a current gain that falls as 1/f, and a current into the output tank (in2).

The compression has two parts. At low drive the loss is soft (v_x / vsoft)^2, a pure cubic term, and it levels off at the share soft of the gain once v_x nears vsoft. The form x / (1 + x^3)^(1/3) has no fifth- or seventh-order term, so two tones see a cubic term up to the same swing as one tone does (note: fifth-order term of the model's limiter). The clip has no cubic term and sets where the gain falls away, near the P1dB. Both act on the swing of the resonator, so the compression follows the band-pass and the input network away from 28 GHz.

The supply current rises with drive as the transistors' does. r is a first-order detector of the clip's output power, with taudrive = 0.2 ns, which follows a carrier's envelope within a nanosecond and passes 1.4% of the 56 GHz ripple of y squared. The rise above the idle current grows with the output power at low drive and with its square root, so with the amplitude, at high drive. rdrive is held to at most ten times the output power at the sweep's top level, where the rise is linear in the power within 2.5% over the whole sweep, because at fast the transistors' current rises at least that steeply and the fit would otherwise run off to an idrive of amperes.

The wake-up is a continuous first-order state w, with tau dw/dt = d(en) - w, where d(en) = (1 + tanh((V(en) - V(vcc)/2) / ven)) / 2 with ven = 50 mV. The output current and the supply current above icc_off follow w, so the gain wakes as 1 - exp(-t/tau). Nothing in the model is an event: there is no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them and ngspice then gives wrong results. Without a carrier the supply draws icc_off + (icc_on - icc_off) w from vcc.

## Fit

The model bench (benches/model.py, `signoff sim signoff/urbix.toml model --corner C`) runs the whole amplifier on transistors (the extracted core and the schematic of urbix_ref, through signoff's header and netlist) at the corner C that signoff gives, and fits the model in this order:

1. S-parameters from two AC runs, 20 to 36 GHz, with en high. The input impedance (from S11) gives cpin by a scan and then rin, lin and cin by linear least squares over 24 to 32 GHz. The output impedance (from S22) gives cb by a scan and the tank by linear least squares.
2. The gain that the two networks leave of S21 is fitted with the band-pass. Its 1/|H|^2 is linear in 1, f^2 and 1/f^2, so this is again linear least squares. The fit fails unless the centre lies in 24 to 32 GHz and the band-pass follows the gain within 0.5 dB.
3. The transistors' `.noise` from 24 to 32 GHz gives vn2, vnr2 and in2 by least squares with none negative.
4. A power sweep at 28 GHz on the transistors: one transient with the carrier's available power held for 2 ns at each of -40, -30, -26, -22, -20, -19, -18, -17, -16, -14 and -12 dBm, each read over its last 1 ns for the gain of the fundamental and the mean supply current. Input P1dB is where the gain first falls 1 dB below its value at -40 dBm. The levels that lose less than 0.5 dB against -40 dBm (-30 and -26 dBm at tt) give the cubic term c, the gain loss per squared source amplitude by least squares, counting the small loss at -40 dBm itself. A memoryless odd nonlinearity that loses the fraction dG of its gain at one tone's amplitude gives IM3 of dG at that amplitude a tone, so the intercept lies where c A^2 = 1 (model.iip3_compression_dbm).
5. The limiter is fitted to both. For each soft share from 0.02 to 0.3 in steps of 0.005, vsat is set so that the limiter's gain on the sweep's levels gives the transistors' P1dB, and vsoft is lowered until the limiter's two-tone IP3 at -30 dBm a tone, worked out from one period of the waveform, equals the IP3 of the cubic term, or comes closest to it. A share whose IP3 stays more than 0.5 dB away is dropped, and of the rest the one whose gain follows the transistors' most closely, over the levels that lose up to 2 dB, is kept. The 0.5 dB lets the fit trade a little IP3 for the gain beyond the P1dB at slow, where the transistors' loss levels off close to 1 dB and only a narrow range of shares meets the IP3 exactly. idrive and rdrive are then fitted by least squares to the rise of the supply current from level to level, with the limiter's output power at each level.
6. A wake-up transient on the transistors: en rises at 3 ns with a 50 ps edge under a -40 dBm carrier, for 30 ns. The time after which the gain stays within 1 dB of its AC value sets tau = t / 2.218, the time a first-order state takes to reach 1 dB below its final value. The supply current before the edge gives icc_off and the operating point with en high gives icc_on.

The model is then run in the same bench: AC, noise, the same power sweep, the same wake-up, and two tones at 27.75 and 28.25 GHz of -35, -30 and -25 dBm each, 8 ns long and read over the last 4 ns as in the two_tone bench (Input P1dB and IP3 of the transistors). The bench prints model.s21_error_db (the model's S21 at 28 GHz less the transistors') and model.ip1db_dbm (the model's input P1dB), which the specification's rows model_s21 and p1db_model judge, and with them these figures.

| Figure | What it is |
|---|---|
| s21_28g_transistors_db, s21_28g_model_db, s21_band_error_max_db | S21 at 28 GHz of both, and the model's greatest error in band |
| s11_max_transistors_db, s11_max_model_db, s21_min_model_db | S11 greatest in band of both, the model's least S21 in band |
| nf_28g_transistors_db, nf_28g_model_db | noise figure at 28 GHz of both |
| ip1db_transistors_dbm | the transistors' input P1dB from the sweep |
| iip3_compression_dbm | the transistors' input IP3 that their cubic term implies |
| iip3_model_dbm, iip3_m35dbm_model_dbm, iip3_m25dbm_model_dbm | the model's input IP3 from two tones of -30, -35 and -25 dBm each |
| iip3_less_p1db_model_db | the model's IP3 at -30 dBm a tone less its P1dB |
| wakeup_transistors_ns, wakeup_model_ns, tau_model_ns | wake-up time of both, and tau |
| icc_transistors_ma, icc_model_ma | supply current at the operating point |
| icc_m20dbm_transistors_ma, icc_m20dbm_model_ma, icc_m12dbm_transistors_ma, icc_m12dbm_model_ma | mean supply current under a -20 and a -12 dBm carrier in the sweep |

It writes the model card (urbix_lna.model) and tables of both S-parameters, noise figures and power sweeps (gain and supply current) into its run folder, which the datasheet plots.

## Agreement

`make model-sweeps` ran the model bench at each corner with the model as it now stands, as `signoff sim signoff/urbix.toml model --corner C --samples 0 -j 1` (extracted core, schematic reference), three side by side. The bench printed these figures. The rows model_s21 (within 1 dB) and p1db_model (at least -20 dBm, stretch) are met at all three corners. `signoff run` has not been repeated with this model.

| Figure | tt | slow | fast |
|---|---|---|---|
| S21 at 28 GHz, transistors (dB) | 18.741 | 16.749 | 20.309 |
| S21 at 28 GHz, model (dB) | 18.731 | 16.737 | 20.301 |
| Model less transistors, S21 at 28 GHz (model.s21_error_db, dB) | -0.010 | -0.011 | -0.008 |
| Model less transistors, greatest in band (dB) | -0.079 | -0.077 | -0.074 |
| S11, greatest in band, transistors and model (dB) | -13.7, -13.9 | -14.6, -15.0 | -11.4, -11.7 |
| Noise figure at 28 GHz, transistors and model (dB) | 2.870, 2.871 | 2.812, 2.813 | 2.830, 2.832 |
| Input P1dB, transistors and model (dBm) | -17.3, -17.2 | -18.9, -18.8 | -18.0, -17.9 |
| Input IP3 that the transistors' cubic term implies (model.iip3_compression_dbm, dBm) | -11.6 | -13.1 | -10.4 |
| Input IP3 of the model at -35, -30 and -25 dBm a tone (dBm) | -12.7, -11.6, -6.5 | -14.5, -12.8, -6.8 | -10.5, -10.4, -8.0 |
| Model's IP3 at -30 dBm a tone less its P1dB (dB) | 5.6 | 6.0 | 7.5 |
| Supply current at the operating point, both (mA) | 8.77 | 6.38 | 11.42 |
| Supply current under -20 dBm, transistors and model (mA) | 11.28, 11.12 | 8.56, 8.45 | 14.32, 14.41 |
| Supply current under -12 dBm, transistors and model (mA) | 16.71, 16.47 | 12.67, 12.46 | 21.18, 20.26 |
| Wake-up, transistors and model (ns) | 12.0, 12.1 | 14.5, 14.6 | 10.2, 10.3 |
| tau (ns) | 5.42 | 6.51 | 4.62 |

The two_tone bench on the transistors (Input P1dB and IP3 of the transistors), run on its own at tt and slow with `signoff sim` on a configuration that includes signoff/urbix.toml and adds the bench, gave these input IP3 figures. At -30 dBm a tone they bear out the IP3 that the single-tone sweep implies to within 0.2 dB at tt and 0.6 dB at slow, and the model's to within 0.2 and 0.3 dB.

| Tone power (dBm) | tt, transistors (dBm) | tt, model (dBm) | slow, transistors (dBm) | slow, model (dBm) |
|---|---|---|---|---|
| -35 | -12.0 | -12.7 | -13.6 | -14.5 |
| -30 | -11.4 | -11.6 | -12.5 | -12.8 |
| -25 | -7.8 | -6.5 | -8.3 | -6.8 |

The output IM3 of the transistors rises by 2.7 dB/dB from -35 to -30 dBm a tone at tt and by 2.5 dB/dB at slow, so their IP3 is not yet constant at -35 dBm.

The model bench takes 9 to 13 minutes of one core at each corner, nearly all of it in the two transients on the transistors. The runs above took 727 s of user and system CPU at tt, 719 s at slow and 761 s at fast, and two earlier runs of the same transistor decks, side by side on the same shared machine, took 531 to 613 s, so the figure moves by a fifth with the load. Before this change, 505 s at fast and 525 s at slow were measured. The levels at -30 and -26 dBm in place of -15 dBm made the sweep 2 ns longer, and the model's own two-tone runs take about a second. With the input pad planted at 300 fF instead of 30 fF, the model bench at tt (an earlier sweep and the earlier compression) printed 15.81 dB of S21 and 6.36 dB of noise figure on the model, against 18.73 and 2.87 dB without it, and 6.22 dB on the transistors, so the model moves with a fault in the circuit.

## Limits of the model

The model is fitted at one corner at a time and holds that corner's temperature and supply in its parameters. It has no path from vcc to the gain, so it cannot show the supply-tone rejection, and its S11 does not change in power-down. Its compression is memoryless. The transistors' gain loss grows more slowly above -24 dBm as their stage currents rise under the carrier, and the model takes that into the shape of its cubic loss and not into a state, so it recovers from a burst at once. At -25 dBm a tone, where the peaks of two tones reach the P1dB, its IP3 lies 1.3 dB above the transistors' at tt and 1.5 dB at slow. Down to -12 dBm the model's gain stays within 0.4 dB of the transistors' at every corner, but it bends less sharply beyond the P1dB, and at fast its supply current under -12 dBm is 0.9 mA short of theirs. At -35 dBm a tone the model's IP3 lies 0.7 to 0.9 dB below the transistors', because its cubic term is set at -30 dBm. The detector's time constant taudrive is chosen and not fitted, so the supply current follows a step of drive faster or slower than the transistors' does. A wake-up of one time constant has no dead time and no overshoot, so it meets the transistors' wake-up time only at the 1 dB point. The power sweep holds each level for 2 ns, and the transistors' gain was still rising by up to 0.03 dB then, so their input P1dB reads a little low.
