# Enable switch gates tied to vdd in the mirror cell

In the first drawing of `lna_mirror`, the sources of the switches xmsw and xmcvp were joined to the n-tap ring by metal1 run straight down from each source strip. The kit's MOS generator draws a gate contact with its own metal1 pad below the diffusion as well as above it (`botc 1` is the default), so that metal1 crossed the lower gate pad and tied both gates to vdd. Magic's DRC and the KLayout deck were clean, because the short is legal metal. LVS reported the ports `off` and `on` shorted to each other and to `vdd` (scratch analog configuration for `lna_mirror`, `signoff run ... --only drc,lvs`, extracted layout).

Fix: the two switches and the iref clamp xmciref are generated with `botc 0`, so their gates are contacted only from above, and their sources leave the diffusion downwards on metal1. Leaving the lower contact off moves the cell's lower edge, so the script takes a device's centre from the top edge of its bounding box, which does not move. LVS then matched 11 devices and 8 ports.
