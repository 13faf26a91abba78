# Clock edges on the shared supply

With the bond wires in the benches and the core's decoupling in place, the first sign-off run failed the wake row at ff_cold. The bench reads the gain over each RF period, and in the last 200 ns of the record single periods stood up to 0.59 dB above the settled 21.15 dB (at 712 ns, on a falling clock edge), so the gain never counted as settled. ff_hot came within 0.02 dB of the same failure (0.48 dB), tt and ss within 0.3 dB.

The cause is the sequencer's clock network. Every clock edge draws a current spike from vdd, and through the 1 nH bond and the shared decoupling it moves vdd by enough to show on L1 and at M3's source for an RF period or two. The fast corners switch hardest, and the cold ones most of all.

The fix gives the sequencer its own supply node, `vdd_logic` in `lna_logic_supply`: about 19 ohm of poly from vdd and 10.4 pF of MIM to vss. The spikes now come from the local capacitors. At ff_cold the largest deviation in the last 400 ns fell from 0.59 to 0.28 dB (`signoff sim signoff/selkie_lna.toml wake --corner ff_cold`), and the wake time is unchanged at 346.7 ns. The sequencer draws tens of uA on average, so the resistor drops well under a millivolt.

The filter belongs to the IP's top level beside the sequencer's gate netlist, and will be drawn with the sequencer's layout.
