# Stage-2 current followed the supply

With M3 and its diode replica at L = 0.15 um, M3 drew 5.0 mA at the typical corner instead of 3 mA, and 2.3 to 4.4 mA from ss at 1.7 V to ff at 1.9 V. M3 works at Vsd near vdd (d2 sits at 0 V through L2) while its diode replica works at Vsd = Vsg, about 0.85 V, and channel-length modulation at 0.15 um is strong. The supply current was 8.3 mA at typical, over the specification's 7.5 mA.

Fix: M3 and its replica are drawn at L = 0.25 um, 150 um against 20 um, and the replica carries 6 units of the reference (about 0.29 mA). At M3's real Vsd that gives about 8 times the replica current. M3 now draws 2.26 to 2.46 mA over the five corners and the supply current is 5.71 mA at typical (`signoff sim signoff/selkie_lna.toml supply` at every corner, schematic).
