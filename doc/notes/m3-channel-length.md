# Stage-2 current followed the supply

With M3 and its diode replica at L = 0.15 um, M3 drew 5.0 mA at the typical corner instead of 3 mA, and 2.3 to 4.4 mA from ss at 1.7 V to ff at 1.9 V. M3 works at Vsd near vdd (d2 sits at 0 V through L2) while its diode replica works at Vsd = Vsg, about 0.85 V, and channel-length modulation at 0.15 um is strong. The supply current was 8.3 mA at typical, over the specification's 7.5 mA.

Fix: M3 and its replica are drawn at L = 0.25 um. M3 now draws 2.0 to 2.2 mA over the five corners for one replica current. The replica ratio is set at M3's real Vsd (20 um against 150 um draws 1:8.3) and the replica carries 300 uA.
