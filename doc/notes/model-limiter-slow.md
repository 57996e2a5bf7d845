# The model's limiter at slow

With the soft share scanned from 0.02 to 0.5 in steps of 0.04 and the limiter's IP3 held exactly to the one that the cubic term implies, the model bench failed at slow with "no limiter has the IP3 of -13.1 dBm that the transistors' compression implies together with their P1dB of -18.9 dBm". At slow the transistors' loss is already 0.92 dB at -20 dBm, so the cubic loss must level off just under 1 dB, and only shares from about 0.105 to 0.115 can meet both figures. The share 0.10 reached no lower than -12.6 dBm, and 0.14 reached 1 dB of loss on its own before the P1dB.

The shares are now scanned in steps of 0.005. That alone found a limiter at 0.115, but its loss levelled off at 1 dB and left the clip far out, so its gain at -14 and -12 dBm was 1.4 and 2.1 dB above the transistors'. The fit now lets the IP3 miss by up to 0.5 dB and keeps the share whose gain follows the transistors' most closely. At slow it takes 0.105, whose IP3 of -12.8 dBm at -30 dBm a tone lies 0.3 dB from the transistors' two-tone figure of -12.5 dBm and whose gain beyond the P1dB stays within 0.4 dB of theirs. tt and fast keep the same limiter as before, with the IP3 met exactly.
