# Estimated wire loads in the drawn core's schematic

The first LVS run of the drawn stages stopped before any comparison: signoff refuses the `cparasitic` wire loads in urbix_stage1 and urbix_stage2 (XWb1, XWe1 and the rest) as ideal elements that can't be drawn, and urbix_core and urbix_mirror hold more of them. They stand in for routing that the extracted netlist now carries. The test cell was checked against copies of the stage schematics without them, and passes. The loads must leave the stage, mirror and core schematics when the core is signed off on its layout, which also moves the schematic-only figures of urbix.toml by their 10 to 20 fF, so until then `urbix_core:lvs` is an open item.
