# Cascode gate bar shorted vp to vdr

The first draw of the PMOS cascodes in `lna_core` joined each row's gate contacts with one met1 bar, tall enough to cover the contacts of both finger widths. xmp0c's fingers are 40 um and xmp1c's 40.67 um, and every unit is centred on its row, so xmp0c's gate contacts sit 0.335 um nearer the row centre than xmp1c's. That lower edge lies inside xmp1c's diffusion height, and the bar ran onto xmp1c's drain strips. LVS found vp and vdr as one net, and DRC gave 104 KLayout and 428 Magic met1 spacing errors.

Fix: the bar is drawn at xmp1c's contacts only, and each xmp0c unit gets its own piece of met1 from its contacts up to the bar. The bias cell's mirror rows were changed the same way, although there the offset is only 0.085 um (10 against 10.17 um fingers) and had not yet broken a rule.
