# The model's IP3 and supply current under drive

The model's first compression was a tanh whose one parameter, vsat, was set by the transistors' input P1dB. A tanh has its IP3 9 dB above its P1dB, so at tt the model gave an input IP3 of -8.2 dBm (`make model-sweeps`), while two tones on the extracted core (the two_tone bench, `signoff sim` at tt) give -11.4 dBm at -30 dBm a tone and -12.0 dBm at -35 dBm, 5.3 to 5.9 dB above the P1dB. The model also drew a fixed supply current, while the transistors' rises from 8.8 mA to 16.7 mA as the carrier steps to -12 dBm in the model bench's sweep.

The model now has a cubic loss that levels off and a hard clip (Behavioural model, Equations), whose three parameters are fitted so that its P1dB and its two-tone IP3 at -30 dBm a tone are those that the transistors' sweep gives. The sweep gained levels at -30 and -26 dBm for the cubic term and lost the one at -15 dBm, which puts its length at 22 ns instead of 20 ns. The supply current follows a first-order detector of the limiter's output power, fitted to the transistors' supply current at each level of the same sweep.
