# Balun primary and the balanced P1dB

The first balun took L2's 8.5 nH for its primary, with 11 nH on the secondary. It met every binding row, but input P1dB at ff_cold read -16.11 dBm, 1.3 dB below the single-ended output's -14.81 dBm there and just past the stretch -16 dBm. With the balun in place of L2 and Cout hanging on d2, the swing at d2 is larger for the same gain at the gates, so stage 2 compresses first at the fast, cold corner, where the gain is highest.

Compress bench at ff_cold on the extracted core, with the primary and secondary as parameters (runs not committed):

| Primary | Secondary | P1dB | Gain at 1.95 GHz, -40 dBm |
|---|---|---|---|
| 6.5 nH | 11 nH | -13.77 dBm | 17.74 dB |
| 7.5 nH | 11 nH | -15.35 dBm | 18.52 dB |
| 8.5 nH | 11 nH | -16.11 dBm | 19.22 dB |
| 7 nH | 11 nH | -14.65 dBm | 18.14 dB |
| 7 nH | 13 nH | -14.93 dBm | 18.97 dB |
| 7 nH | 15 nH | -15.18 dBm | 19.71 dB |

Fix: 7 nH on the primary and 13 nH end to end on the secondary, which gives back most of the gain through the step-up. The sign-off now reads -14.82 dBm at ff_cold, with the gain at 2.14 GHz at least 18.37 dB. A smaller primary raises P1dB further, but the balance gets worse as the secondary grows against the primary (note "Balance of the output balun and its centre-tap bypass").
