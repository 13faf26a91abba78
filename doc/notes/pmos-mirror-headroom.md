# Cascoded bias mirrors did not fit in 1.7 V

The first bias generator cascoded both mirrors, with 5/4 um NMOS and 10/4 um PMOS units. At the typical corner the PMOS diode line `vp` sat at 0.08 V and the M1 replica current was far off. A pfet_01v8 at L = 4 um needs about 1.3 V of Vsg for 100 uA (its long-channel threshold is near 0.95 V), so the PMOS diode, its cascode and the NMOS cascode below it could not all stay in saturation.

Fix: the mirrors are plain. The PMOS units are 40/1 um at 50 uA, the NMOS units 10/2 um at 50 uA (gm/ID near 7). The PMOS diode's Vsg (about 1.2 V) is close to the output's Vsd into `vb1` (about 1.05 V), and the NMOS diode's Vds is within 0.25 V of its outputs, so channel-length modulation costs under 1.5%. The cascode on vcas stays only on M2 and the M1 replica. The mismatch bench without mismatch reads -0.56% at typical for the whole chain (`signoff sim signoff/selkie_lna.toml mismatch --samples 0 --corner tt`, schematic).
