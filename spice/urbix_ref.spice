* Urbix PTAT current reference
.subckt urbix_ref vcc iref vss

* supply filter
XRfilter vcc supply vss rppd w=0.5e-6 l=58e-6 $ 30 kohm, 70 mV drop at fast
XCfilter supply vss cap_cmim w=58e-6 l=58e-6 $ 5 pF, pole near 1 MHz

* beta multiplier
XM1 bottom ngate vss vss sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ W/L 40 keeps 1 uA in weak inversion
XM7 ngate cascode bottom vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ weak inversion, low Vgs for headroom
XRcascode cascode ngate vss rhigh w=0.5e-6 l=110e-6 $ 300 kohm puts XM1 and XM5 drains near 0.25 V, its negative TC offsets the PTAT current
XM2 pgate ngate degeneration vss sg13_hv_nmos w=320u l=2u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u $ K = 4 against XM1, same fingers
XRdegeneration degeneration vss vss rppd w=1e-6 l=158e-6 $ 40.7 kohm, 0.95 uA at 27 C keeps the draw at fast under 2.6 uA
XM3 pgate pgate supply supply sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ long L for mirror accuracy
XM4 cascode pgate supply supply sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches XM3

* XM2 has no cascode of its own. A cascode gated from the cascode line starves
* the loop at low current, and a supply ramp then takes many microseconds to start.

* output
XM5 output_bottom ngate vss vss sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ copy of XM1
XM6 iref cascode output_bottom vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ copy of XM7, iref flat within 0.1% from 0.3 to 1.4 V

* start-up
XM8 ngate start supply supply sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS so its drive holds as ngate rises
XM9 start pgate supply supply sg13_hv_pmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ quarter of XM3, lifts start once running
XM10 start pgate vss vss sg13_hv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-down, 28 nA when running at fast
XCstart start vss cap_cmim w=8e-6 l=8e-6 $ holds start low through a fast ramp

* wire loads
Xw1 supply vss cparasitic c=5f
Xw2 ngate vss cparasitic c=10f
Xw3 pgate vss cparasitic c=10f
Xw4 cascode vss cparasitic c=10f
Xw5 bottom vss cparasitic c=5f
Xw6 degeneration vss cparasitic c=5f
Xw7 output_bottom vss cparasitic c=5f
Xw8 start vss cparasitic c=5f
.ends urbix_ref
