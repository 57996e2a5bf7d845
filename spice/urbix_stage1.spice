* Urbix stage 1: inductively degenerated npn13G2 cascode

.subckt urbix_stage1 in1 b1 e1 o1 bias vcc vss

* input units, 18 cells at 0.23 mA: Ropt near 49 ohm (make size)
XQ1_1 c1 b1 e1 vss npn13G2 Nx=1
XQ1_2 c1 b1 e1 vss npn13G2 Nx=1
XQ1_3 c1 b1 e1 vss npn13G2 Nx=1
XQ1_4 c1 b1 e1 vss npn13G2 Nx=1
XQ1_5 c1 b1 e1 vss npn13G2 Nx=1
XQ1_6 c1 b1 e1 vss npn13G2 Nx=1
XQ1_7 c1 b1 e1 vss npn13G2 Nx=1
XQ1_8 c1 b1 e1 vss npn13G2 Nx=1
XQ1_9 c1 b1 e1 vss npn13G2 Nx=1
XQ1_10 c1 b1 e1 vss npn13G2 Nx=1
XQ1_11 c1 b1 e1 vss npn13G2 Nx=1
XQ1_12 c1 b1 e1 vss npn13G2 Nx=1
XQ1_13 c1 b1 e1 vss npn13G2 Nx=1
XQ1_14 c1 b1 e1 vss npn13G2 Nx=1
XQ1_15 c1 b1 e1 vss npn13G2 Nx=1
XQ1_16 c1 b1 e1 vss npn13G2 Nx=1
XQ1_17 c1 b1 e1 vss npn13G2 Nx=1
XQ1_18 c1 b1 e1 vss npn13G2 Nx=1

* cascode, a cell for each input cell: with half as many its base resistance
* gave 28% of the noise at slow and 85 C (3.89 dB against 3.56 dB)
XQ2_1 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_2 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_3 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_4 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_5 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_6 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_7 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_8 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_9 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_10 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_11 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_12 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_13 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_14 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_15 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_16 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_17 o1 cb1 c1 vss npn13G2 Nx=1
XQ2_18 o1 cb1 c1 vss npn13G2 Nx=1

* base bias from the beta helper, on the 50 ohm side of Lb
XRB bias in1 vss rsil w=1u l=141u $ 1 kohm at 27 C

* cascode base: 2 kohm and 8.2 pF, a pole near 10 MHz. The second cmim is shorter, to leave
* room above it for mirror 1's bypass cmim beside the Qref pair.
XRcas vcc cb1 vss rsil w=0.5u l=141u $ at 1 kohm the supply tone moved the base by 18 mV
XCcas cb1 vss cap_cmim w=56.6u l=56.6u
XCcasb cb1 vss cap_cmim w=56.6u l=40.4u

* 200 ohm across Ld1 at 27 C (loaded Q near 4). With 147 ohm its noise was a tenth
* of the total at slow and 85 C, and stage 2 now gives up gain for linearity
XRd1 o1 vcc vss rsil w=2u l=56.5u
.ends urbix_stage1
