# M1 ran 4% above its replica ratio

With the replica drawn at exactly 1:4 (120 um against 480 um), M1 drew 2.42 mA where the mirror chain asked for 2.32 mA. The replica cascode M2r has its drain at `vb1` (about 0.73 V) while M2 has its drain at d1 (about 1.75 V). Through DIBL in the 0.15 um cascodes, M1's drain sits about 45 mV above the replica's, and at 0.15 um that is worth 4% of current. Moving vcas between 1.1 and 1.45 V did not change the error.

Fix: the replica is drawn at 125 um (1:3.84), keeping the 5 um fingers of M1. A replica of 123 um with 5.125 um fingers read 4% low instead, so finger width must stay equal to M1's. The mismatch bench without mismatch reads -0.56% at typical (schematic).
