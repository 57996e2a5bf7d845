* Urbix core: both stages, both bias mirrors, coupling capacitors and the enable inverter

.include urbix_stage1.spice
.include urbix_stage2.spice
.include urbix_mirror.spice

* The ground port is vss, never gnd, because ngspice joins every node named gnd to node 0,
* which would short the top level's ground return.
.subckt urbix_core rfin rfout in1 b1 e1 o1 b2 vb2 e2 o2 vcc vss en iref

* signal path
XCin rfin in1 cap_cmim w=26u l=26u
Xs1 in1 b1 e1 o1 vb1 vcc vss urbix_stage1
XCc o1 b2 cap_cmim w=11.5u l=11.5u
Xs2 b2 e2 o2 vcc vss urbix_stage2
XCout o2 rfout cap_cmim w=11.5u l=11.5u

* bias: shared head, one mirror for each stage
Xh vcc vf iref enb enq vss urbix_mirror_head
Xm1 vf iref en enb enq vb1 vss urbix_mirror
Xm2 vf iref en enb enq vb2 vss urbix_mirror nref=36 npu=9 nfol=44 cxs=63.2u cxm=2 rcw=4u rcl=12u

* enable inverter
XMinvp enb en vcc vcc sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMinvn enb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* supply decoupling for the RF return through the loads
XCdec vcc vss cap_cmim w=56.6u l=56.6u m=2
.ends urbix_core
