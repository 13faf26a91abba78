# The LEF abstract left out the replica's met1 resistor

Magic's `lef write` on the core's GDS gave ten pins and the right size, but the sign-off's `lef` item (`signoff run signoff/lna_core.toml --only lef`) failed on cover with "1 pieces of metal under no PIN or OBS: met1 (-23.595, -14)". That point is on the replica's source resistor, the met1 serpentine under the resistor marker (68/13). Magic reads metal under that marker as its own type (`rmetal1`), and the kit's LEF table maps no layer to it, so the serpentine went into neither a pin nor the obstructions. The `-pinonly` and `-toplayer` options failed the same way. `-hide` passed, because it blankets each layer, but it left vdd, vss and d1 as small cut-outs under obstruction on the layer above, where no wire could reach them.

Fix: `layout/lef_core.tcl` finds every metal resistor piece with `cif see` on the marker layers, erases it and paints the obstruction type of the same metal there, in the cell in memory only, before the default `lef write`. The kit locks the obstruction types, so the script unlocks them first. With the nine met1 pieces swapped, the `lef` item passes (cover, pins and size), and `signoff run signoff/lna_core.toml --only drc,lvs,lef` passes all three.
