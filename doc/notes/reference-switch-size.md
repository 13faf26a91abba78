# Reference switch size

The series switch that opens the reference path in power-down (xmsiref in lna_enable) was first sized at W = 4 um, L = 0.15 um, one finger. Its source sits on the mirror diode's gate, 0.85 V at ss_cold (1.7 V, -20 C), so with its gate at the 1.7 V supply and its body at vss it is barely on there. In a hand run of the switch feeding xmn0 from 50 uA (ngspice with the kit's combined libraries at ss, -20 C), the 4 um device could not carry the current: the pin rose to 4 V, a drop of 3.27 V. One finger of 80 um still dropped 34 mV, and the kit bins its models by finger width, so the same width in 5 um fingers dropped 69 mV.

Fix: 20 fingers of 5 um (W = 100 um), which drop 41 mV at 50 uA at ss_cold and 2.7 mV at tt. Off, with 1.9 V across it at ff_hot (1.9 V, 70 C), the switch leaks 4.2 nA. Drawn as a finger row between two dummies in its own tap ring above the mirror cell, it fits inside the core's old outline.
