# selkie-lna datasheet

selkie-lna is a 2.14 GHz low-noise amplifier IP on SKY130 for the cellular modem of a wearable cardiac monitor. The modem's own transmitter leaks up to -27 dBm into the amplifier's input in the 1.92 to 1.98 GHz band, so the amplifier is built for a high input 1 dB compression point while it keeps its gain, noise figure and input match. It wakes from power-down in well under a microsecond for duty-cycled reception, and runs from one 1.7 to 1.9 V supply from -20 to 70 C.

The first stage is an inductively degenerated nfet_01v8 cascode biased near threshold (deep class AB), so a large signal lifts its own average current instead of clipping it. A pfet_01v8 common-source second stage with an inductive load restores the gain. The bias generator mirrors the 50 uA reference current into replicas of M1 and M3, and an enable network clamps every bias node in power-down and precharges the gate feeds on wake-up. The sequencer `lna_wake` drives that network from `en` and the modem clock, and raises `rdy` once the gain has settled.

The IP `selkie_lna` is the drawn core `lna_core`, the three on-chip coils Ls (1.1 nH), L1 (8 nH) and L2 (8.5 nH), and `lna_wake`. The coils are simulated as lumped models of Q 4, and no inductor is drawn. Every bench drives rf_in through an off-chip gate coil of 9.0 nH and Q 50 from a 50 ohm port, and loads rf_out with the mixer's transconductor (nfet_01v8, 40/0.15 um, gate biased at 0.65 V through 10 kohm, drain to its own supply), so that only the IP's own vdd is measured.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | One supply for the RF path, bias, enable network and sequencer |
| rf_in | in | DC 0 V | Pad after the off-chip gate coil |
| rf_out | out | AC-coupled | Mixer transconductor gate, biased by the mixer |
| iref | in | 50 uA into the pin | Reference current |
| clk | in | 26 MHz, 1.8 V | Ends the precharge, so it must run whenever `en` is high |
| en, rst_n | in | 1.8 V | Enable (asynchronous) and sequencer reset |
| rdy | out | 1.8 V | Gain settled, 18 to 19 clock cycles after `en` |

## Operating conditions

Every row below holds at these five corners. The kit's resistor and capacitor corners move with the transistors.

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| ss_hot | ss | 1.7 V | 70 C | high |
| ff_hot | ff | 1.9 V | 70 C | low |
| ff_cold | ff | 1.9 V | -20 C | low |

## Runs

Each figure names the run that made it by its letter. The datasheet is written by `make datasheet` from these runs and is not edited by hand.

| Run | Command | Kind |
|---|---|---|
| A | `signoff run signoff/selkie_lna.toml` | whole sign-off, verdict SIGNOFF PASS (signoff 1.6c) |
| B | `signoff sim signoff/selkie_lna.toml supply --corner ss_hot,ff_hot` | benches outside the sign-off |

## Figures

| Figure | Limit | Worst (corner) | Range | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Gain at 2.14 GHz, mixer gate over half the source EMF | at least 12 dB | 18.17 dB (ff_hot) | 18.17 to 21.18 dB | extracted | met | A |
| Noise figure at 2.14 GHz from .noise | at most 4 dB | 3.606 dB (ff_hot) | 2.193 to 3.606 dB | extracted | met | A |
| Input reflection S11 at 2.14 GHz | at most -8 dB | -14.7 dB (ff_hot) | -18.26 to -14.7 dB | extracted | met | A |
| Input 1 dB compression at 1.95 GHz, six 40 ns power steps | at least -20 dBm | -15.61 dBm (ss_cold) | -15.61 to -12.1 dBm | extracted | met | A |
| Gain expansion below the 1 dB compression point | at most 0.5 dB | 0 dB (tt) | 0 dB | extracted | met | A |
| Enable edge to gain within 0.5 dB of settled, -40 dBm tone at 2.14 GHz | at most 1000 ns | 346.7 ns (ss_cold) | 345.8 to 346.7 ns | schematic | met on the schematic | A |
| Input-device bias current against nominal, three sigma, before trim | -10 to 10 % | -4.905 % (tt, 3sigma of 30 samples) | -4.905 to 3.63 % | extracted | met | A |
| Enabled supply current at 1.8 V | at most 7.5 mA | 5.713 mA (tt) | 5.713 mA | extracted | met | A |
| Least Rollett K from 0.1 to 10 GHz | at least 1 | 84.11 (ff_cold) | 84.11 to 139.6 | extracted | met | A |
| Least B1 from 0.1 to 10 GHz | at least 0 | 0.01263 (ff_cold) | 0.01263 to 0.01999 | extracted | met | A |
| Whole-circuit settled transient gain, 2.14 GHz, typical corner | at least 12 dB | 19.59 dB (tt) | 19.59 dB | schematic | met on the schematic | A |
| Whole-circuit settled transient gain, 2.14 GHz | at least 12 dB | 18.19 dB (ff_hot) | 18.19 to 21.2 dB | schematic | met on the schematic | A |
| Model input P1dB at 1.95 GHz less the transistors' value | -1 to 1 dB | 0.9616 dB (tt) | 0.2595 to 0.9616 dB | model | met | A |
| Failed checks of the self-checking logic bench | at most 0 | 0 (tt) | 0 | model | met | A |
| Outputs unknown after reset | at most 0 | 0 (tt) | 0 | model | met | A |
| Worst setup slack at the slow and fast corners | at least 0 ns | 7.899 ns (tt) | 7.899 ns | routed gate layout | met | A |
| Worst hold slack at the slow and fast corners | at least 0 ns | 0.1525 ns (tt) | 0.1525 ns | routed gate layout | met | A |
| Routing and design-rule violations after detailed routing | at most 0 | 0 (tt) | 0 | routed gate layout | met | A |
| Input 1 dB compression at 1.95 GHz, stretch | at least -16 dBm (stretch) | -15.61 dBm (ss_cold) | -15.61 to -12.1 dBm | extracted | met (stretch) | A |
| Noise figure at 2.14 GHz, stretch | at most 3 dB (stretch) | 2.974 dB (tt) | 2.974 dB | extracted | met (stretch) | A |

Extracted means that the drawn core was simulated from its own extraction, with the coils and the bench around it. The rows marked schematic simulate lna_core extracted and 16 standard cells from the kit's SPICE netlists. signoff calls a row schematic whenever any cell of its bench has no extracted layout.

Gain is the voltage at the mixer gate over half the source EMF. Input P1dB is read from six 40 ns steps at -40, -20, -16, -12, -8 and -4 dBm. The limit and the stretch level are steps themselves, so the reading there is exact. Between steps P1dB is interpolated linearly in dB. On a tanh-shaped curve whose P1dB lies at -18 dBm, halfway between two steps, `make test` reads it 0.37 dB low.

### Frequency response

![Gain, noise figure and S11 against frequency](datasheet_frequency.png)

Gain, noise figure and S11 from 0.5 to 4 GHz at every corner, from the transistor AC sweep of the model bench (run A, extracted). Dashed lines are the limits at 2.14 GHz.

### Compression and the class-AB supply current

![Gain and current against input power](datasheet_compression.png)

Gain and current against input power at tt and at ss_cold, the corner of the least P1dB. Dots are the compress bench's six 40 ns steps, with M1's average current below and the IP's supply current as open squares where the run recorded it. The steps at tt from run A (extracted), ss_cold from run A (extracted). Solid lines are the model bench's slow ramp on the transistors, and dashed lines the model's output in 0.25 dB steps (run A, model).

The supply current rises by 10.23 mA from the first step to the last at tt, while M1's own current rises by 7.72 mA. Gain and M1 current are the compress bench's printed step figures at tt. The supply current is the current of the IP's vdd source in the same waveform, averaged over each step's 20 ns fit window in the same way (run A, extracted).

| Input power | Gain | M1 current | Supply current, tt | Supply current, ss_cold | Supply current, ss_hot | Supply current, ff_hot | Supply current, ff_cold |
|---|---|---|---|---|---|---|---|
| -40 dBm | 18.57 dB | 2.35 mA | 5.72 mA | 5.53 mA | 5.66 mA | 6.01 mA | 5.86 mA |
| -20 dBm | 18.33 dB | 2.72 mA | 6.31 mA | 6.27 mA | 6.26 mA | 6.47 mA | 6.53 mA |
| -16 dBm | 18.02 dB | 3.26 mA | 7.14 mA | 7.28 mA | 7.08 mA | 7.12 mA | 7.44 mA |
| -12 dBm | 17.20 dB | 4.46 mA | 8.90 mA | 9.18 mA | 8.78 mA | 8.58 mA | 9.33 mA |
| -8 dBm | 15.11 dB | 6.77 mA | 11.77 mA | 12.30 mA | 11.53 mA | 11.13 mA | 12.26 mA |
| -4 dBm | 13.16 dB | 10.08 mA | 15.95 mA | 16.08 mA | 14.98 mA | 15.02 mA | 16.92 mA |

### Wake-up

![Wake-up transient](datasheet_wake.png)

Gain over each 2.14 GHz period after `en` rises at tt, ss_cold, ss_hot, ff_hot, ff_cold, with `en`, `pre` and `rdy` below. The dotted line is the wake time that the bench printed. The bench simulates lna_core extracted and 16 standard cells from the kit's SPICE netlists. Run A, schematic.

`en` rises at any phase of the clock. The bench places it 1 ns after a rising clock edge, which is the slowest phase.

### Stability

![Rollett K and B1 against frequency](datasheet_stability.png)

K and B1 from 0.1 to 10 GHz at tt, ss_cold, ss_hot, ff_hot, ff_cold, port 2 at rf_out with the mixer removed. Run A, extracted.

## Power-down current

With `bias_en` low the IP draws at most 0.1697 uA from vdd at 70 C (ff_hot, run B, extracted), and the reference keeps 49.98 uA flowing into the iref pin (ff_hot, run B, extracted). Both come from the supply bench, averaged from 0.7 to 1 us after `bias_en` falls.

| Corner | vdd current | iref current | Netlist | Run |
|---|---|---|---|---|
| ss_hot | 0.02038 uA | 49.97 uA | extracted | B |
| ff_hot | 0.1697 uA | 49.98 uA | extracted | B |

The reference current keeps flowing into its clamp in power-down. For the lowest standby current the system must switch the reference off while `en` is low.

## Layout and area

The core `lna_core` covers 25,264 um^2, a bounding box of 188.9 x 133.7 um read with KLayout from the GDS that run A extracted (build/layout/lna_core.gds). No inductor is drawn, so the area holds no coil.

![lna_core layout](lna_core_layout.png)

M1 and M2 sit in the middle as one row of 96 fingers each, with the M1 replica split into a column on each side in the same rows and finger width. M3 is one row of 36 gates above them, with its replica's four fingers at the centre. The NMOS and PMOS mirrors are common-centroid arrays in the bias cell at the lower left. The coupling MIM capacitors have their bottom plates on the driven side, so that their substrate capacitance stays off the gates and rf_out.

## Real-number model

The model bench of run A sets the model's parameters from the transistors (lna_core extracted) at each corner, runs the model, and prints its figures beside the transistors'. The model columns are the model's own output, and the others are transistor runs of the same bench. The largest differences are: P1dB +0.962 dB (tt), gain +0.0112 dB (ff_hot), noise figure -0.0097 dB (ff_hot), wake time +0.78 ns (ff_cold).

| Corner | P1dB, model | P1dB, steps | Error | P1dB, model at the steps | Gain, model | Gain | NF, model | NF | Wake, model | Wake |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -12.85 dBm | -13.81 dBm | +0.96 dB | -13.57 dBm | 19.58 dB | 19.57 dB | 2.97 dB | 2.97 dB | 311.1 ns | 310.3 ns |
| ss_cold | -15.12 dBm | -15.61 dBm | +0.50 dB | -15.47 dBm | 21.18 dB | 21.18 dB | 2.32 dB | 2.33 dB | 311.1 ns | 310.3 ns |
| ss_hot | -12.96 dBm | -13.88 dBm | +0.92 dB | -13.71 dBm | 19.51 dB | 19.50 dB | 3.47 dB | 3.48 dB | 311.1 ns | 310.3 ns |
| ff_hot | -11.84 dBm | -12.10 dBm | +0.26 dB | -11.92 dBm | 18.18 dB | 18.17 dB | 3.60 dB | 3.61 dB | 311.1 ns | 310.3 ns |
| ff_cold | -15.00 dBm | -15.51 dBm | +0.51 dB | -15.28 dBm | 20.50 dB | 20.49 dB | 2.19 dB | 2.19 dB | 311.1 ns | 310.3 ns |

The error is the model's P1dB from its own 0.25 dB sweep less the P1dB of the six 40 ns steps. The steps are 4 dB apart where most corners compress, and linear interpolation between them reads a curved compression law low, so the model picked at the same six levels is given beside it: the difference between that column and the steps is the part of the error that the two curves make, and the rest is the steps' interpolation. The wake columns come from the model bench's own transient of the core with its coils, with `bias_en` and `pre` driven as the sequencer makes them and `pre` falling 308 ns after `bias_en`, and count from the `bias_en` edge. The whole circuit's wake time, with its sequencer, is the wake row above. Blocker and two-tone records on the model, with transistor runs of the blocker beside them, are in the model sweeps record (`make model-sweeps`).

## Limits of these figures

- The extraction is capacitance only, so gate and wire resistance are not in the extracted figures.
- The coils are lumped models, not drawn or extracted, so their own coupling and substrate loss are not in any figure.
- The model bench compares a slow amplitude ramp with the six 40 ns steps on the same transistors. Both are fast against nothing slower than the gate feeds (Rb1 with Cin and Cgs, about 41 ns, and Rb2 with Cc, about 22 ns), so their agreement does not show that the AM-AM curve is quasi-static. The model's curve must not be used for envelopes that change slower than the ramp did.
