* Urbix stage 1: inductively degenerated npn13G2 cascode

.subckt urbix_stage1 in1 b1 e1 o1 bias vcc gnd

* input units, 18 cells at 0.23 mA: Ropt near 49 ohm (make size)
XQ1_1 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_2 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_3 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_4 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_5 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_6 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_7 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_8 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_9 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_10 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_11 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_12 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_13 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_14 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_15 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_16 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_17 c1 b1 e1 gnd npn13G2 Nx=1
XQ1_18 c1 b1 e1 gnd npn13G2 Nx=1

* cascode, half the cells to halve its capacitance on o1
XQ2_1 o1 cb1 c1 gnd npn13G2 Nx=1
XQ2_2 o1 cb1 c1 gnd npn13G2 Nx=1
XQ2_3 o1 cb1 c1 gnd npn13G2 Nx=1
XQ2_4 o1 cb1 c1 gnd npn13G2 Nx=1
XQ2_5 o1 cb1 c1 gnd npn13G2 Nx=1
XQ2_6 o1 cb1 c1 gnd npn13G2 Nx=1
XQ2_7 o1 cb1 c1 gnd npn13G2 Nx=1
XQ2_8 o1 cb1 c1 gnd npn13G2 Nx=1
XQ2_9 o1 cb1 c1 gnd npn13G2 Nx=1

* base bias from the beta helper, on the 50 ohm side of Lb
XRB bias in1 gnd rppd w=1u l=3.5u

* cascode base: 1 kohm and 9.6 pF, a pole near 17 MHz
XRcas vcc cb1 gnd rppd w=1u l=3.6u
XCcas cb1 gnd cap_cmim w=80u l=80u

* 147 ohm across Ld1 (62 ohm at 28 GHz): loaded Q near 2.4
XRd1 o1 vcc gnd rppd w=4u l=2u

* wire loads
XWb1 b1 gnd cparasitic c=15f
XWe1 e1 gnd cparasitic c=10f
XWc1 c1 gnd cparasitic c=10f
XWo1 o1 gnd cparasitic c=15f
.ends urbix_stage1
