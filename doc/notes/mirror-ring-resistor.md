# Substrate ring over the vcas resistor at the short xmn2 length

The right side of the p+ ring around the NMOS row was first placed from the right edge of the row. The vcas resistor xrcas runs straight along the row and is 43.2 um long with its heads. At xmn2's drawn length of 2 um the row is longer than the resistor, but with xmn2's six units and the two dummies beside them at 0.5 um the row shrinks by 12 um, and the ring landed on the resistor's right head. Magic reported poly.9 and poly.5, and the KLayout deck licon.5 and m2.2, for that variant only.

Fix: the ring's right side is placed 1 um beyond whichever ends further right, the row or the resistor. The cell then passes DRC and LVS at both lengths, each against a schematic with the same length, and the 0.5 um layout against the 2 um schematic fails LVS on xmn2's L as it must.
