# Stretch P1dB at ss_cold after the reference switch

The stretch P1dB row (at least -16 dBm, gating nothing) read -15.88 dBm at ss_cold before standby was built and -16.12 dBm after it, in the sign-off run of a clean clone. We ran the compress bench at ss_cold three ways (`signoff sim -j 1 signoff/selkie_lna.toml compress --corner ss_cold`, extracted core):

| Core | Bench reference | P1dB | Gain at -20 dBm | M1 current at -20 dBm |
|---|---|---|---|---|
| Before the switch | ideal 50 uA with 1 Mohm and 1 pF | -15.88 dBm | 21.02 dB | 2.771 mA |
| With the switch | ideal 50 uA with 1 Mohm and 1 pF | -16.04 dBm | 20.98 dB | 2.760 mA |
| With the switch | PMOS mirror | -16.12 dBm | | |

The idle M1 current is the same in the first two rows (2.259 and 2.257 mA at -40 dBm), so the switch moves only how far the class-AB current rises under the large signal. The mirror's input node now sits behind the switch's on-resistance (about 0.8 kohm at ss_cold) instead of on the pin's 1 pF, and we think that leaves it freer to follow the RF on the supply and ground bonds, but that mechanism was not isolated. The PMOS reference then delivers its whole current into the pin, where the 1 Mohm shunt of the old bench source took about 0.8 uA, so the gain rises about 0.1 dB and the input-referred P1dB falls with it.

The binding -20 dBm row holds by 3.9 dB. A bypass capacitor on the mirror's input node inside the core is the fix to try first, and it needs a layout change.
