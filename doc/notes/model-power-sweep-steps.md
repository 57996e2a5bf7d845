# Power sweep of the model bench

The transistors' power sweep in the model bench first stepped the carrier through -40, -22, -19, -16 and -13 dBm, holding each level 3 ns. At tt it read an input P1dB of -17.94 dBm, while `make p1db` (twelve separate runs of 20 ns) gives -17.2 dBm. The gain falls fastest between -17 and -16 dBm (17.71 to 17.42 dB), and a straight line between -19 and -16 dBm cuts that knee short.

A scratch run on the extracted core at tt, with the carrier stepped to -20, -17 and -14 dBm for 10 ns each, showed the gain within 0.03 dB of its value 10 ns on by 2 ns after each step, so the levels are now held 2 ns and placed 1 dB apart from -20 to -14 dBm. The run is 20 ns long instead of 14 ns, and at tt it now reads -17.3 dBm in `signoff run signoff/urbix.toml`.
