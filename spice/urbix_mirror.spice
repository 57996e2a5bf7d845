* Urbix bias mirrors: the shared head and one beta-helper mirror for each stage

.subckt urbix_mirror_head vcc vf pg vss

* supply filter
XRf vcc vf vss rsil w=4u l=85u $ 150 ohm, 0.21 to 0.23 V drop at slow with both mirrors (vf 1.17 to 1.19 V)
XCf vf vss cap_cmim w=231u l=231u $ 80 pF, pole near 13 MHz, as large as the core area allows

* diode and gate line
XMd pg pg vf vf sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit finger of every output, 1 uA at Vov near 0.2 V
XCgl vf pg cap_cmim w=81.6u l=81.6u $ 10 pF, 19 pF with the output gates, which track vf at 50 MHz while the line still settles in about 2 us

* start-up pull-down, released once the replica carries about half the diode current
XMrep su pg vf vf sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the diode
XMk su vcc vss vss sg13_lv_nmos w=0.15u l=70u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 uA threshold at every corner
XMip sun su vf vf sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, trip point near 0.35 V
XMin sun su vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd pg sun vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 9 uA, slow enough for the replica to stop it in time

* The threshold sink takes its gate from vcc, not vf. In power-down vf rises to vcc, and a
* sink gated from vf then outgrew the replica at slow and pulled on the gate line.

* wire loads
Xw1 pg vss cparasitic c=20f
Xw2 vf vss cparasitic c=20f
.ends urbix_mirror_head


* Stage 1 uses the defaults. Stage 2 takes
* nref=1044 npu=300 nfol=200 cx=6.6p rcw=4u rcl=0.5u ck=117f ndum=94 qdl=160u
.subckt urbix_mirror vf pg en enb bias vss
+ nref=508 npu=360 nfol=300 cx=3.2p rcw=1u rcl=33.7u ck=68f ndum=54 qdl=120u

* I_ref output and its switch
XMref dref pg vf vf sg13_lv_pmos w={nref*0.5e-6} l=1u ng={nref}
+ as={0.5e-6*(0.68e-6+(nref-2)*0.19e-6)} ad={0.5e-6*0.19e-6*nref}
+ ps={2*(0.5e-6*(1+nref/2)+0.68e-6+(nref-2)*0.19e-6)} pd={0.88e-6*nref}
* nref fingers of the diode's unit give two Qref cells at the stage's density, plus a few percent
* to make up the drop that the stage's emitter inductor model puts on its cells
XMswr dref en qc vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ NMOS for 0.9 V of drive above qc, at the shortest L, which leaks least

* Qref and the dominant pole
XQr1 qc qb vss vss npn13G2 Nx=1
XQr2 qc qb vss vss npn13G2 Nx=1
XCx qc vss cap_cmim w={sqrt(cx/1.5e-15)*1e-6} l={sqrt(cx/1.5e-15)*1e-6} $ loop crosses at 280 to 430 MHz with 77 degrees or more

* companion resistor, bypassed so it adds no pole
XRc bias qb vss rppd w={rcw} l={rcl} $ nine times R_B for stage 1 (the cell ratio), about four times the choke's loss for stage 2
XCbyp bias qb cap_cmim w=25.8u l=25.8u $ 1 pF

* beta helper
XMf vss qc bias bias sg13_lv_pmos w={nfol*10e-6} l=0.25u ng={nfol}
+ as={10e-6*(0.68e-6+(nfol-2)*0.19e-6)} ad={10e-6*0.19e-6*nfol}
+ ps={2*(10e-6*(1+nfol/2)+0.68e-6+(nfol-2)*0.19e-6)} pd={10.38e-6*nfol}
* Weak inversion keeps Vsg at 0.43 V at slow, so qc stays at 0.45 V or more. L is 0.25 um because
* the gate charge of a 0.5 um follower held the wake-up at slow to 17 ns with 37% overshoot.
XRs bias nb vss rppd w=1u l=3.6u $ 1 kohm, keeps C_B out of the loop
XCb nb vss cap_cmim w=14.1u l=14.1u $ C_B 0.3 pF, small because I_pu must charge it on every wake-up

* I_pu output and its switch
XMpu dpu pg vf vf sg13_lv_pmos w={npu*0.5e-6} l=1u ng={npu}
+ as={0.5e-6*(0.68e-6+(npu-2)*0.19e-6)} ad={0.5e-6*0.19e-6*npu}
+ ps={2*(0.5e-6*(1+npu/2)+0.68e-6+(npu-2)*0.19e-6)} pd={0.88e-6*npu}
* 0.29 and 0.35 mA at tt, enough to charge the bias node within the wake-up and to hold vb2 at 50 MHz
XMswp bias enb dpu vf sg13_lv_pmos w=40u l=0.2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 30 to 70 mV drop, L of 0.2 um cuts its leakage fivefold

* power-down clamps
XMcb bias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRq enb enbd vss rppd w=0.5u l={qdl} $ delays the release of qc by a few ns
XCq enbd vss cap_cmim w=8.1u l=8.1u $ 0.1 pF
XMcq qc enbd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sinks I_ref during the delay

* qc is let go a few ns after the bias node. The follower's gate capacitance otherwise drags qc
* up with the bias node, the follower stays off, and the stage current overshoots by 60% at slow.

* charge-cancelling dummies
XMfp enf enb vf vf sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMfn enf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCk enf pg cap_cmim w={sqrt(ck/1.5e-15)*1e-6} l={sqrt(ck/1.5e-15)*1e-6}
XMdum enf pg enf enf sg13_lv_pmos w={ndum*0.5e-6} l=1u ng={ndum}
+ as={0.5e-6*(0.68e-6+(ndum-2)*0.19e-6)} ad={0.5e-6*0.19e-6*ndum}
+ ps={2*(0.5e-6*(1+ndum/2)+0.68e-6+(ndum-2)*0.19e-6)} pd={0.88e-6*ndum}

* When the switches close, the output drains fall by about 1 V and vf by 0.2 to 0.4 V, which
* pulls the gate line down. enf rises from 0 to vf at the same edge and returns that charge
* through Ck and the dummy's channel. The dummy's part grows at fast as the outputs' own does,
* so the settled kick stays under 1 mV at every corner. enf is made from enb and vf, because
* en carries whatever noise the enable logic's rail has. Ck and ndum were set with urbix_ref
* on the line, whose output capacitance also takes charge from it, so a change to the
* reference's output stage calls for setting them again.

* wire loads, the bias node's with the follower's n-well
Xw1 qc vss cparasitic c=20f
Xw2 bias vss cparasitic c=200f
.ends urbix_mirror
