RC two-port S-parameter case: series 50 ohm, shunt 0.1 pF, 50 ohm ports
* Run 1 drives port 1 (v1 ac 1) and run 2 drives port 2; the idle source is an AC ground.
V1 e1 0 dc 0 ac 1
V2 e2 0 dc 0 ac 0
Rport1 e1 p1 50
Rport2 e2 p2 50
Rseries p1 p2 50
Cshunt p2 0 0.1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 119 1e9 60e9
wrdata port1.txt v(p1) v(p2)
alter v1 acmag=0
alter v2 acmag=1
ac lin 119 1e9 60e9
wrdata port2.txt v(p1) v(p2)
.endc
.end
