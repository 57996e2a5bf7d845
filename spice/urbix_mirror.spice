* Urbix bias mirrors: the shared head and one beta-helper mirror for each stage

.subckt urbix_mirror_head vcc vf pg enb enq vss

* supply filter
XRf vcc vf vss rsil w=4u l=85u $ 150 ohm
XCf vf vss cap_cmim w=73u l=73u m=10 $ 80 pF, pole near 13 MHz

* diode
* 22 units of 11/1 um in series, one well at vf. The stack carries 1 uA at the Vov of one 0.5/1 um
* finger, so an output of N units gets 22 N times the reference, and the stack's area keeps the
* common spread of every mirror current near 0.2%.
XMd1 d1 pg vf vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd2 d2 pg d1 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd3 d3 pg d2 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd4 d4 pg d3 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd5 d5 pg d4 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd6 d6 pg d5 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd7 d7 pg d6 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd8 d8 pg d7 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd9 d9 pg d8 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd10 d10 pg d9 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd11 d11 pg d10 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd12 d12 pg d11 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd13 d13 pg d12 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd14 d14 pg d13 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd15 d15 pg d14 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd16 d16 pg d15 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd17 d17 pg d16 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd18 d18 pg d17 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd19 d19 pg d18 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd20 d20 pg d19 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd21 d21 pg d20 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMd22 pg pg d21 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XCgl vf pg cap_cmim w=57.7u l=57.7u m=2

* start-up pull-down, released once the replica carries about half the diode current
XMrep1 r1 pg vf vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep2 r2 pg r1 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep3 r3 pg r2 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep4 r4 pg r3 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep5 r5 pg r4 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep6 r6 pg r5 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep7 r7 pg r6 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep8 r8 pg r7 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep9 r9 pg r8 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep10 r10 pg r9 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMrep11 su pg r10 vf sg13_lv_pmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMk su vcc vss vss sg13_lv_nmos w=0.15u l=35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 uA threshold
XMip sun su vf vf sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, trip point near 0.35 V
XMin sun su vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd pg sun vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 9 uA

* charge cancellation on the gate line
XMfp enf enb vf vf sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfn enf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCk enf pg cap_cmim w=7.4u l=7.4u
XMdum enf pg enf enf sg13_lv_pmos w=14.4u l=2u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u
XMdumv enf pg enf vf sg13_lv_pmos w=66.4u l=2u ng=8 as=15.106p ad=12.616p ps=86.64u pd=69.44u

* qc release
XRq enb enbd vss rsil w=0.5u l=356u
XCq enbd vss cap_cmim w=28.3u l=28.3u
XMdp1 ens enbd vf vf sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdn1 ens enbd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdp2 enq ens vf vf sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdn2 enq ens vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends urbix_mirror_head


* Stage 1 uses the defaults. Stage 2 takes nref=36 nfol=44 cxs=63.2u cxm=2 rcw=4u rcl=12u
.subckt urbix_mirror vf pg en enb enq bias vss
+ nref=22 nfol=60 cxs=51.6u cxm=1 rcw=0.5u rcl=634u

* I_ref output and its switch
XMref dref pg vf vf sg13_lv_pmos w={nref*11u} l=1u ng={nref}
+ as={11u*(0.68u+(nref-2)*0.19u)} ad={11u*0.19u*nref}
+ ps={2*(11u*(1+nref/2)+0.68u+(nref-2)*0.19u)} pd={11.38u*nref}
XMswr dref en qc vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Qref and the dominant pole
XQr1 qc qb vss vss npn13G2 Nx=1
XQr2 qc qb vss vss npn13G2 Nx=1
XCx qc vss cap_cmim w={cxs} l={cxs} m={cxm}

* companion resistor, bypassed
XRc bias qb vss rsil w={rcw} l={rcl}
XCbyp bias qb cap_cmim w=14.1u l=14.1u $ 0.3 pF

* beta helper
XMf vss qc bias bias sg13_lv_pmos w={nfol*12u} l=0.25u ng={nfol}
+ as={12u*(0.68u+(nfol-2)*0.19u)} ad={12u*0.19u*nfol}
+ ps={2*(12u*(1+nfol/2)+0.68u+(nfol-2)*0.19u)} pd={12.38u*nfol}
XRs bias nb vss rsil w=1u l=141u $ 1 kohm
XCb nb vss cap_cmim w=14.1u l=14.1u $ C_B 0.3 pF

* I_pu output and its switch
XMpu dpu pg vf vf sg13_lv_pmos w=77u l=0.5u ng=7 as=16.28p ad=16.28p ps=90.96u pd=90.96u
XMswp bias enb dpu vf sg13_lv_pmos w=40u l=0.2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* power-down clamps
XMcb bias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcq qc enq vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends urbix_mirror
