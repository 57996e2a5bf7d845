# Gain window of the function bench

The first function gain came out 0.33 dB below S21 from AC. The post took its whole periods from the carrier's start, and the first periods are the input network's own transient, whose envelope rises from zero. The deck now hands the post a window that starts 0.5 ns after the carrier, and the two agree within 0.05 dB.
