* Urbix stage 2: npn13G2 cascode with a tuned load

.subckt urbix_stage2 b2 e2 o2 vcc vss

* gain units, 8 cells at 0.375 mA (3 mA in all, for the power margin under mismatch)
XQ3_1 c2 b2 e2 vss npn13G2 Nx=1
XQ3_2 c2 b2 e2 vss npn13G2 Nx=1
XQ3_3 c2 b2 e2 vss npn13G2 Nx=1
XQ3_4 c2 b2 e2 vss npn13G2 Nx=1
XQ3_5 c2 b2 e2 vss npn13G2 Nx=1
XQ3_6 c2 b2 e2 vss npn13G2 Nx=1
XQ3_7 c2 b2 e2 vss npn13G2 Nx=1
XQ3_8 c2 b2 e2 vss npn13G2 Nx=1

* cascode at twice the density, less capacitance on o2
XQ4_1 o2 cb2 c2 vss npn13G2 Nx=1
XQ4_2 o2 cb2 c2 vss npn13G2 Nx=1
XQ4_3 o2 cb2 c2 vss npn13G2 Nx=1
XQ4_4 o2 cb2 c2 vss npn13G2 Nx=1

* cascode base: 2 kohm and 9.6 pF
XRcas vcc cb2 vss rsil w=0.5u l=141u $ at 1 kohm the supply tone moved the base by 16 mV
XCcas cb2 vss cap_cmim w=56.6u l=56.6u m=2

* 147 ohm across Ld2 at 27 C, output match by Cout
XRd2 o2 vcc vss rsil w=2u l=41.4u
.ends urbix_stage2
