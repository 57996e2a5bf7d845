Matched 50 ohm T pads (3 dB and 6 dB) at 290 K for the noise figure case
* Each pad is driven by its own source; q* pads have a noiseless source resistor,
* n* pads a noisy one. The loads are noiseless so that only the pad counts.
.options temp=16.85

Vq3 q3e 0 dc 0 ac 1
Rq3s q3e q3i 50 noisy=0
Rq3a q3i q3m 8.549867867
Rq3b q3m 0 141.9261559
Rq3c q3m q3o 8.549867867
Rq3l q3o 0 50 noisy=0

Vq6 q6e 0 dc 0 ac 1
Rq6s q6e q6i 50 noisy=0
Rq6a q6i q6m 16.61394246
Rq6b q6m 0 66.93104065
Rq6c q6m q6o 16.61394246
Rq6l q6o 0 50 noisy=0

Vn3 n3e 0 dc 0 ac 1
Rn3s n3e n3i 50
Rn3a n3i n3m 8.549867867
Rn3b n3m 0 141.9261559
Rn3c n3m n3o 8.549867867
Rn3l n3o 0 50 noisy=0

Vn6 n6e 0 dc 0 ac 1
Rn6s n6e n6i 50
Rn6a n6i n6m 16.61394246
Rn6b n6m 0 66.93104065
Rn6c n6m n6o 16.61394246
Rn6l n6o 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
noise v(q3o) Vq3 lin 60 1e9 60e9
setplot noise1
wrdata pad3db.txt inoise_spectrum
noise v(q6o) Vq6 lin 60 1e9 60e9
setplot noise3
wrdata pad6db.txt inoise_spectrum
noise v(n3o) Vn3 lin 60 1e9 60e9
setplot noise5
wrdata pad3db_noisy_source.txt inoise_spectrum
noise v(n6o) Vn6 lin 60 1e9 60e9
setplot noise7
wrdata pad6db_noisy_source.txt inoise_spectrum
.endc
.end
