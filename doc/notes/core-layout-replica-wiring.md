# Replica fingers and halves wired wrong in the first core layout

The first draw of `lna_core` passed DRC but not LVS. Two faults were in the replicas.

In the M3 row, M3r was given gates 17 to 20, counted from the row's left dummy. A gate j lies between stripes j and j+1, so the two vb2 drain stripes (17 and 19) bound gates 16 to 19. The extracted netlist had one M3 finger with a vb2 gate and a d2 drain, and M3 came out at 145 um instead of 150 um. Fix: M3r takes gates 16 to 19, and its lower gate strap joins the contacts of gates 16 and 18 to stripe 17.

The M1 replica pair is split into a left and a right column, each a full cascode of M1r over M2r. The node between them (xr) was a met2 plate inside each column, so the extraction found two xr nets where the schematic has one. Fix: a met3 strap across the block joins the two xr plates, as a met3 strap already joined the two sr plates.

Both showed up only in LVS (`signoff run signoff/lna_core.toml --only drc,lvs`), because each fault leaves a legal layout.
