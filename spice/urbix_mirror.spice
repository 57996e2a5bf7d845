* Urbix bias mirrors: the shared head and one beta-helper mirror for each stage

* The head holds everything on the gate line pg: the one diode, its start-up, the gate-line
* cmim and the charge cancellation, together with the delay that releases both Qref clamps.
* In the floorplan the diode and its replica sit between the two mirrors' output arrays, and
* the layout adds a shorted dummy unit at each end of every output array.
.subckt urbix_mirror_head vcc vf pg enb enq vss

* supply filter
XRf vcc vf vss rsil w=6u l=127.5u $ 150 ohm, 0.18 V drop at slow and 0.38 V at fast; 6 um wide for the current in its slot contacts
XCf vf vss cap_cmim w=73u l=73u m=4 $ 32 pF, pole near 33 MHz; more would break the macro's Metal5 and TopMetal1 maxima

* diode: 22 units of 11/1 um in series on one n-well at vf
* The stack conducts like a single 11/22 um device, so an output of N parallel units carries
* 22 N times the reference. Its 242 um2 of gate keep each mirror ratio within 0.3% (one
* sigma) under mismatch. Every device that sets a stage current is built from this unit.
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
XCgl vf pg cap_cmim w=57.7u l=57.7u m=2 $ 10 pF, about 22 pF with the gates, which then follow vf at 50 MHz

* start-up pull-down, released once the replica carries about half its final current
* The replica is half a diode stack, so it carries twice the diode current.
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
XMkc su vf sk vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the tone on XMk's gate off su, which the replica couples to pg
XMk sk vcc vss vss sg13_lv_nmos w=0.3u l=90u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.7 to 1.3 uA threshold
XMip sun su vf vf sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, trip point near 0.35 V
XMin sun su vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd pg sun vss vss sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 7 to 9 uA, slow enough for the replica to stop it in time

* The threshold sink takes its gate from vcc, not vf. In power-down vf rises to vcc, and a
* sink gated from vf then outgrew the replica at slow and pulled on the gate line. Even from
* vcc the sink grows with the supply, so it is sized for 82% of the replica's current or less
* in power-down at 1.6 V and -40 C, which leaves 29 to 61% in operation at 1.4 to 1.5 V.

* gate-line charge cancellation
XMfp enf enb vf vf sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfn enf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCk enf pg cap_cmim w=7.6u l=7.6u
XMdum enf pg enf enf sg13_lv_pmos w=15.12u l=2u ng=2 as=5.1408p ad=2.8728p ps=31.6u pd=15.88u
XMdumv enf pg enf vf sg13_lv_pmos w=64.8u l=2u ng=8 as=14.742p ad=12.312p ps=84.64u pd=67.84u

* When the switches close, the output drains fall, the outputs leave triode and vf drops,
* which together pull the gate line down by about 30 mV. enf rises from 0 to vf at the same
* edge and returns that charge three ways: through XCk in proportion to the supply, through
* XMdum, whose well swings with enf, and through XMdumv, whose well stays at vf so that its
* channel charge follows Vov as the outputs' own does. The three were fitted together at the
* three corners and at ss 1.6 V -40 C, ff 1.4 V 85 C, ss 1.4 V 85 C, ff 1.6 V -40 C and
* tt 1.6 V -40 C, with urbix_ref on the line, so a change to the outputs or to the reference's
* output stage calls for fitting them again. enf is made from enb and vf, because en carries
* whatever noise the enable logic's rail has.

* qc release, shared by both mirrors
XRq enb enbd vss rsil w=0.5u l=356u $ 5 kohm
XCq enbd vss cap_cmim w=28.3u l=28.3u $ 1.2 pF
XMant enbd vss vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ antenna diode, because XRq leaves the inverter gates with no diffusion
XMdp1 ens enbd vf vf sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdn1 ens enbd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdp2 enq ens vf vf sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdn2 enq ens vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* qc is let go about 5 ns after the bias node starts to rise. The follower's gate capacitance
* otherwise drags qc up with the bias node, the follower stays off, and the stage current
* overshoots by 60% at slow. The two inverters make the clamp let go at once rather than
* along the tail of the RC, whose time constant rsil stretches by a third at ss and 85 C.
.ends urbix_mirror_head


* Stage 1 uses the defaults. Stage 2 takes nref=36 npu=9 nfol=44 cxs=63.2u cxm=2 rcw=4u rcl=12u
.subckt urbix_mirror vf pg en enb enq bias vss
+ nref=22 npu=7 nfol=60 cxs=51.6u cxm=1 rcw=0.5u rcl=634u

* I_ref output and its switch
XMref dref pg vf vf sg13_lv_pmos w={nref*11u} l=1u ng={nref}
+ as={11u*(0.68u+(nref-2)*0.19u)} ad={11u*0.19u*nref}
+ ps={2*(11u*(1+nref/2)+0.68u+(nref-2)*0.19u)} pd={11.38u*nref}
* nref units give two Qref cells at the stage's density, plus 15% for stage 1 and 4% for
* stage 2 to make up the drop that the emitter inductor model puts on the stage's cells
XMswr dref en qc vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u $ NMOS for 0.9 V of drive above qc, at the shortest L, which leaks least; fingers of 2.5 um keep each strip within its current density

* Qref and the dominant pole
* Both cells sit in the middle of the stage's RF row, which has a dummy cell at each end.
XQr1 qc qb vss vss npn13G2 Nx=1
XQr2 qc qb vss vss npn13G2 Nx=1
XCx qc vss cap_cmim w={cxs} l={cxs} m={cxm} $ 4 and 12 pF, so that qc rises no faster than I_pu lifts the bias node at wake-up

* companion resistor, bypassed so it adds no pole
XRc bias qb bias rsil w={rcw} l={rcl} $ nine times R_B for stage 1 (the cell ratio), about four times the choke's loss for stage 2
XCbyp qb bias cap_cmim w=14.1u l=14.1u $ 0.3 pF, so that XRc's drop builds up within a few ns of wake-up; its bottom plate is on bias, so that its capacitance to the substrate does not hold qb back

* XRc lies on an n-well tied to the bias node, its third terminal, so that its body
* capacitance moves with the bias node. Over the substrate it held qb back at wake-up.

* beta helper
XMf vss qc bias bias sg13_lv_pmos w={nfol*12u} l=0.25u ng={nfol}
+ as={12u*(0.68u+(nfol-2)*0.19u)} ad={12u*0.19u*nfol}
+ ps={2*(12u*(1+nfol/2)+0.68u+(nfol-2)*0.19u)} pd={12.38u*nfol}
* Weak inversion keeps Vsg under 0.48 V at slow, so qc stays at 0.41 V or more. Fingers are 12 um
* at most because the kit's PSP card gives wider ones tens of mV more Vsg in weak inversion. L is
* 0.25 um because the gate charge of a 0.5 um follower held the wake-up at slow to 17 ns.
XRs bias nb vss rsil w=1u l=141u $ 1 kohm, keeps C_B out of the loop
XCb nb vss cap_cmim w=14.1u l=14.1u $ C_B 0.3 pF, small because I_pu must charge it on every wake-up

* I_pu output and its switch
XMpu dpu pg vf vf sg13_lv_pmos w={npu*11u} l=0.5u ng={npu}
+ as={11u*(0.34u+(npu-1)*0.19u)} ad={11u*(0.34u+(npu-1)*0.19u)}
+ ps={2*(11u*((npu+1)/2)+0.34u+(npu-1)*0.19u)} pd={2*(11u*((npu+1)/2)+0.34u+(npu-1)*0.19u)}
* Half-length units carry 1.76 times the unit's current, 0.26 and 0.33 mA at tt. I_pu needs no
* precise ratio, only enough current to lift the bias node at wake-up and hold it at 50 MHz.
XMswp bias enb dpu vf sg13_lv_pmos w=40u l=0.2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 30 to 70 mV drop, L of 0.2 um cuts its leakage fivefold

* power-down clamps
XMcb bias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcq qc enq vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sinks I_ref until the release
.ends urbix_mirror
