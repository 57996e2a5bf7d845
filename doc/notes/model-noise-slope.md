# Noise slope of the model

With a flat noise voltage at the input and a noise current into the output tank, the fitted noise figure at tt was flat at 2.88 dB, while the transistors rise from 2.80 dB at 26.5 GHz to 2.98 dB at 29.5 GHz. A current injected into the band-pass resonator did not help either, because it is filtered exactly as the signal is, and the input network's transfer is flat across the band.

The rising part is the first stage's collector noise referred to the input through a current gain that falls as 1/f, so its source-referred density grows as f squared. The model now has a second input noise voltage, `flicker_noise(vnr2 / fnoise^2, -2)`, whose density is vnr2 (f/fnoise)^2. OpenVAF and ngspice take the negative exponent, and a one-line test deck returned exactly that density. With it the fitted noise figure follows the transistors within 0.002 dB from 26.5 to 29.5 GHz at tt.
