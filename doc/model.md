# Behavioural model

model/urbix_lna.va is a Verilog-A model of the whole amplifier as the system sees it: rfin and rfout at 50 ohm, vcc, vss and en. OpenVAF compiles it for ngspice (OSDI). It is what we use for runs that are too long on transistors, such as input P1dB against frequency and two-tone tests (`make model-sweeps`), and what a system simulation of the array would use. It has no parameters of its own design: the model bench fits every one of them to the transistors at the corner that signoff gives, in the same run, and then simulates the model in the same 50 ohm bench.

## Equations

The model is unilateral (S12 = 0) and reads as a chain of four parts.

| Part | Model | Parameters |
|---|---|---|
| input | pad capacitance in shunt at rfin, then a series R, L and C to ground | cpin, rin, lin, cin |
| gain | the series current i times rt drives a band-pass resonator at 1 ohm, v_x = rt i / (1 + jQ(f/f0 - f0/f)) | rt (50 ohm), f0, q |
| compression | a current into the output tank of on gm vsat tanh(v_x / vsat) | gm, vsat |
| output | a parallel G, C and L tank, which reaches rfout through a series blocking capacitor | gout, cout, lout, cb |

The resonator and the output tank's inductor are written as gyrators: a node whose voltage is the inductor's current, so the model needs only `ddt` and node voltages, with no integral and no branch of its own for the inductors. The input's series branch is a named branch, because its current drives the band-pass.

Noise is three sources whose densities are fitted to the transistors' noise figure at 50 ohm: a voltage in series with rfin, flat (vn2), a second one that rises as f squared from fnoise (vnr2, from `flicker_noise` with exponent -2), which stands for the first stage's collector noise referred to the input through a current gain that falls as 1/f, and a current into the output tank (in2).

The wake-up is a continuous first-order state w, with tau dw/dt = d(en) - w, where d(en) = (1 + tanh((V(en) - V(vcc)/2) / ven)) / 2 with ven = 50 mV. The output current and the supply current above icc_off follow w, so the gain wakes as 1 - exp(-t/tau). Nothing in the model is an event: there is no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them and ngspice then gives wrong results. The supply draws icc_off + (icc_on - icc_off) w from vcc.

## Fit

The model bench (benches/model.py, `signoff sim signoff/urbix.toml model --corner C`) runs the whole amplifier on transistors (the extracted core and the schematic of urbix_ref, through signoff's header and netlist) at the corner C that signoff gives, and fits the model in this order:

1. S-parameters from two AC runs, 20 to 36 GHz, with en high. The input impedance (from S11) gives cpin by a scan and then rin, lin and cin by linear least squares over 24 to 32 GHz. The output impedance (from S22) gives cb by a scan and the tank by linear least squares.
2. The gain that the two networks leave of S21 is fitted with the band-pass. Its 1/|H|^2 is linear in 1, f^2 and 1/f^2, so this is again linear least squares. The fit fails unless the centre lies in 24 to 32 GHz and the band-pass follows the gain within 0.5 dB.
3. The transistors' `.noise` from 24 to 32 GHz gives vn2, vnr2 and in2 by least squares with none negative.
4. A power sweep at 28 GHz on the transistors: one transient with the carrier's available power held for 2 ns at each of -40, -22, -20, -19, -18, -17, -16, -15, -14 and -12 dBm, each read over its last 1 ns. Input P1dB is where the gain first falls 1 dB below its value at -40 dBm. vsat is then set so that the resonator's swing at that input power is 0.7127 vsat, where a tanh's fundamental is 1 dB down.
5. A wake-up transient on the transistors: en rises at 3 ns with a 50 ps edge under a -40 dBm carrier, for 30 ns. The time after which the gain stays within 1 dB of its AC value sets tau = t / 2.218, the time a first-order state takes to reach 1 dB below its final value. The supply current before the edge gives icc_off and the operating point with en high gives icc_on.

The model is then run in the same bench: AC, noise, the same power sweep and the same wake-up. The bench prints model.s21_error_db (the model's S21 at 28 GHz less the transistors') and model.ip1db_dbm (the model's input P1dB), which the specification's rows model_s21 and p1db_model judge, and with them the transistors' and the model's S21 and noise figure at 28 GHz, their input P1dB, their wake-up times and tau. It writes the model card (urbix_lna.model) and tables of both S-parameters, noise figures and power sweeps into its run folder, which the datasheet plots.

## Agreement

In `signoff run signoff/urbix.toml` (extracted core, schematic reference) the model bench printed these figures. The rows model_s21 (within 1 dB) and p1db_model (at least -20 dBm, stretch) are met at all three corners.

| Figure | tt | slow | fast |
|---|---|---|---|
| S21 at 28 GHz, transistors (dB) | 18.741 | 16.749 | 20.309 |
| S21 at 28 GHz, model (dB) | 18.731 | 16.737 | 20.301 |
| Model less transistors, S21 at 28 GHz (model.s21_error_db, dB) | -0.010 | -0.011 | -0.008 |
| Model less transistors, greatest in band (dB) | -0.079 | -0.077 | -0.074 |
| S11, greatest in band, transistors and model (dB) | -13.7, -13.9 | -14.6, -15.0 | -11.4, -11.7 |
| Noise figure at 28 GHz, transistors and model (dB) | 2.870, 2.871 | 2.812, 2.813 | 2.830, 2.832 |
| Input P1dB, transistors and model (dBm) | -17.3, -17.2 | -18.9, -18.8 | -18.0, -17.9 |
| Wake-up, transistors and model (ns) | 12.0, 12.0 | 14.5, 14.5 | 10.2, 10.2 |
| tau (ns) | 5.42 | 6.51 | 4.62 |

The model bench takes 7.5 to 9 minutes of one core at each corner, nearly all of it in the two transients on the transistors (measured with `signoff sim signoff/urbix.toml model --corner C` under /usr/bin/time: 505 s at fast and 525 s at slow with the power levels as built, 447 s at tt with the earlier, shorter sweep). With the input pad planted at 300 fF instead of 30 fF, the model bench at tt (earlier sweep) printed 15.81 dB of S21 and 6.36 dB of noise figure on the model, against 18.73 and 2.87 dB without it, and 6.22 dB on the transistors, so the model moves with a fault in the circuit.

## Limits of the model

The model is fitted at one corner at a time and holds that corner's temperature and supply in its parameters. It has no path from vcc to the gain, so it cannot show the supply-tone rejection, and its S11 does not change in power-down. Its compression is memoryless, so it has no bias shift under a large carrier and its IP3 sits 9.6 dB above its P1dB by construction. A wake-up of one time constant has no dead time and no overshoot, so it meets the transistors' wake-up time only at the 1 dB point. The power sweep holds each level for 2 ns, and the transistors' gain was still rising by up to 0.03 dB then, so their input P1dB reads a little low.
