# Qref collector bars too close to the input cells' collector bars

In each stage the Qref pair's Metal1 collector bar (0.79 um tall) ran 8.95 um under the input cells' collector bar (0.8 um tall) with 0.2 um between them, at (120.55, 11.5) and (279.05, 11.5). Both bars are wider than 0.3 um and run side by side for more than 1 um, so the kit's rule M1.e asks for 0.22 um there. The plain minimum space (M1.b, 0.18 um) was met.

The kit's DRC deck, which `signoff run` runs, passed both places. Its M1.e is a two-layer check of Metal1 against the part of Metal1 wider than 0.3 um, and KLayout shields that check: each wide bar's own edge lies on both layers and hides the pair. The deck writes M1.f, M2.e to M5.f and TM2.bR the same way.

Fix: the Qref collector bar now stops 0.22 um below the input cells' collector bar, at Y_IN + 1.78 um; the collector vias under it keep their Metal1 enclosure. `make spacing` (scripts/kit_rules.py) measures all eleven of these rules on the drawn core with a shielded space check on each metal, kept where one edge runs along a wide line for more than the rule's run. Before the fix it printed both places at 0.200 um; after it, none. In the extracted core the bar's coupling to its stage's input-cell collector fell from 1.89 to 1.69 fF (stage 1) and from 2.07 to 1.87 fF (stage 2), and no other capacitance moved by more than 0.01 fF.
