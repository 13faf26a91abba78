# Noise margin with the parasitics in

With M1's gate resistance, the bond wires and the decoupling in the benches, the first core read a noise figure above the specification's 4.0 dB. The regenerating supply loop had hidden it: with 1 nH on vdd and no decoupling, K fell to 0.65 and the loop added about 3 dB of gain, so the noise figure looked better than it was. Once the damped decoupling made the supply stable (design note "Damped supply decoupling"), the extracted core read 3.84 dB at ff_hot and 4.48 dB at the slow low-resistance crossing (`ss_rclow_hot`), already with M1's gates contacted at both ends (1.98 ohm).

We aimed at 3.8 dB at the locked corners and 4.0 dB at the crossings, and kept input P1dB above the stretch level of -16 dBm at the locked corners. Every figure below is the extracted core through the ac or compress deck of its configuration, with the parameter changed in the run folder's netlist and ngspice started with signoff's start-up file (`ngbehavior=hsa`).

## What was tried

1. Noise minimum moved to 2.14 GHz. The minimum sat at 1.98 to 2.02 GHz. A smaller gate coil or a smaller Cin moves it up (8.0 nH and two 26 um MIMs put it at 2.14 GHz), but the minimum rises with frequency faster than the figure at 2.14 GHz falls. At tt, before the decoupling, the noise figure at 2.14 GHz went from 2.889 dB (9.0 nH, 30 um) to 2.958 dB with the minimum at 2.14 GHz. The gate coil went to 8.5 nH, which puts the minimum at 2.00 to 2.06 GHz and gives the same figure at 2.14 GHz to within 0.02 dB.
2. M1 and M2 drawn as one stacked device, to take the 99 fF from x1 to src and the 99 fF from x1 to d1 out of the extraction. Removing those two capacitors from the extracted netlist raised the noise figure by 0.03 dB at ff_hot and at the crossing, so the stacking was not drawn (design note "Stage 1 gate resistance, replica resistor and the stacked cascode").
3. Ls from 1.1 to 0.9 nH, Rd1 from 2.6 to 3.2 um long (about 105 to 125 ohm) and the gate coil at 8.5 nH: 3.36 dB at ff_hot and 3.95 dB at the crossing with the first decoupling. The least P1dB fell from -15.39 to -16.71 dBm (ss_cold).
4. L1 at 9 and 10 nH, L2 at 10 nH and M3 20% wider, each against Rd1 and Ls. Per dB of P1dB lost at ss_cold, Ls gave 0.43 dB of noise figure at the crossing, L1 0.38, Rd1 0.28, M3 0.28 and L2 0.18.
5. The decoupling's undamped layer (design note "Damped supply decoupling") cost 0.05 dB of noise figure and returned 0.9 dB of P1dB at ss_cold. Ls then went to 0.85 nH, with the replica source resistor scaled with it (88.55 squares of met1).

The last step gives 3.36 dB at ff_hot and 3.91 dB at the crossing, with P1dB -15.89 dBm at ss_cold and -16.62 dBm at the fast high-resistance crossing (`signoff sim` of ac, stability and compress on both configurations). The input's real part is now about 40 ohm, and S11 reads -10.5 dB at ff_hot.

## Why Ls and not the cascode

The noise figure at the crossing is M3 (about 0.53 of the noise factor on the schematic), Rd1 (0.23) and the input devices. Every change that lowers M3's share raises stage 1's gain and so costs P1dB at 1.95 GHz. L2 added 1.8 dB of gain for 0.2 dB of P1dB, which says that stage 1 compresses first. A smaller Ls lowers the real part of the input, so the input network's voltage gain onto g1 rises and every later noise source counts for less, and of the changes tried it cost the least P1dB for the noise figure it gave.
