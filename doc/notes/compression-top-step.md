# Compression beyond a -7 dBm top step

With the six power steps at -40, -20, -16, -13, -10 and -7 dBm, the schematic at the passives-against-transistors crossing (ss, low resistance and capacitance, 1.7 V, 70 C) had lost only 0.8 dB of gain at -7 dBm, so the extraction reported no P1dB there. Low poly resistance lowers the stage-1 gain, and stage 2 is then driven less hard.

Fix: the steps are -40, -20, -16, -12, -8 and -4 dBm. The two limits are still steps themselves, so the reading at -20 and -16 dBm is exact, and the steps above are 4 dB apart. That crossing then read -7.1 dBm on the schematic (`signoff sim sweeps/crossings.toml compress --corner ss_rclow_hot --schematic`).
