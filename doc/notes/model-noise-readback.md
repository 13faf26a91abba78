# Model noise figure read 1.5 dB high

The first run of the model's drive bench read its noise figure as 4.53 dB from a parameter file that asked for 3.0 dB. The noise that the model added had the right power (6.04e-8 V^2 a sample against 6.06e-8 expected), so the fault was in the measurement. The bench measured the gain with a tone, set the input to zero and started to average the output power at once. The two-tap filter still held the last tone sample for one step, and with |h1| at about 7 that one sample carried as much power as the 40,000 noise samples together.

Fix: the bench now drives 40 samples of zero input before it averages, and the model bench fails when the model's NF is more than 0.1 dB from its parameter file. `tests/test_model.py` reads 3.0 dB back within 0.05 dB.
