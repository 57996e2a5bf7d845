# Wires too narrow for their current

The core was drawn for connectivity, DRC and capacitance, and nothing held its wires to the SG13G2 Process Specification's maximum current densities (section 2.15). Read against them at the fast corner's currents, 32 sections were over their limit, most of them at tt too. The worst were the mirrors' whole supply (about 2.4 mA at fast) from the vcc decoupling cmim through R_f to vf, on 0.4 um of Metal3, 0.5 um of Metal4, four-cut stacks and 0.8 um of Metal1 entering the middle of R_f's 0.26 um contact strip (359%), each Qref collector on a single Via1 (247% for mirror 2's 0.99 mA), and stage 2's collector bar, 0.8 um of Metal1 carrying two cells' current to their cascode (120%). Reading the script once more turned up the I_ref switch as well: its 10 um fingers put all of I_ref through one 0.16 um drain strip with its vias at one end (280%).

The fixes, by path:
- Supply: R_f is 6 by 127.5 um (the same 150 ohm), each end covered over its whole slot contact by a 6 um Metal1 pad, 4 by 4 stacks, 2.5 um of Metal3 and Metal4, and the vf end goes straight down to a 2.6 um vf bus instead of through the filter plate.
- I_ref: the switch has eight 2.5 um fingers with a source bar below and a drain bar above, the drain rise is 1 um of Metal4 with 6 and 8 cut stacks, the Qref collector strip is 0.79 um tall with a 3 by 2 Via1 array, and the collector line is 1 um wide from the switch down.
- Stage 2: the collector bar is 2 um tall, and each cascode's collector pad covers the cell's whole collector strip with a 3 by 2 stack.
- I_pu: vb2 reaches the follower through 0.8 um of Metal2 and a four-cut stack.

`layout/urbix_core.py --check` now measures every section and stack that the script marks on these paths, on the flattened drawing, and fails on any over its limit. `make layout-check` writes the table into Current density of the drawn core. The greatest use is now 70% (a strip of mirror 2's I_ref switch at fast, counted with a quarter of I_ref along its whole length).
