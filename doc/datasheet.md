# selkie-lna datasheet

selkie-lna is a 2.14 GHz low-noise amplifier IP on SKY130 for the cellular modem of a wearable cardiac monitor. The modem's own transmitter leaks up to -27 dBm into the amplifier's input in the 1.92 to 1.98 GHz band, so the amplifier is built for a high input 1 dB compression point while it keeps its gain, noise figure and input match. It wakes from power-down in well under a microsecond for duty-cycled reception, and runs from one 1.7 to 1.9 V supply from -20 to 70 C.

The first stage is an inductively degenerated nfet_01v8 cascode biased near threshold (deep class AB), so a large signal lifts its own average current instead of clipping it. A pfet_01v8 common-source second stage with an inductive load restores the gain. The bias generator mirrors the 50 uA reference current into replicas of M1 and M3, and an enable network clamps every bias node in power-down and precharges the gate feeds on wake-up. The sequencer `lna_wake` drives that network from `en` and the modem clock, and raises `rdy` once the gain has settled. It runs from its own supply node, filtered from vdd by about 19 ohm and 10.4 pF, so that its clock edges stay off the RF path.

The IP `selkie_lna` is the drawn core `lna_core`, the three on-chip coils Ls (0.85 nH with its own ground bond), L1 (8 nH) and L2 (8.5 nH), and `lna_wake`. The coils are simulated as lumped models of Q 4, and no inductor is drawn. Every bench drives rf_in through an off-chip gate coil of 8.5 nH and Q 50 from a 50 ohm port. It loads rf_out with the mixer's transconductor (nfet_01v8, 40/0.15 um), biased from a 1:8 mirror at a fixed 200 uA, with its drain on its own supply and its source on the IP's on-chip vss, so that only the IP's own vdd is measured. The supply reaches vdd through a 1 nH bond and vss reaches board ground through 0.3 nH, both lossless.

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
| Gain at 2.14 GHz, mixer gate over half the source EMF | at least 12 dB | 18.91 dB (ff_hot) | 18.91 to 21.97 dB | extracted | met | A |
| Noise figure at 2.14 GHz from .noise | at most 4 dB | 3.355 dB (ff_hot) | 2.025 to 3.355 dB | extracted | met | A |
| Input reflection S11 at 2.14 GHz | at most -8 dB | -10.55 dB (ff_hot) | -12.29 to -10.55 dB | extracted | met | A |
| Input 1 dB compression at 1.95 GHz, six 40 ns power steps | at least -20 dBm | -15.88 dBm (ss_cold) | -15.88 to -12.5 dBm | extracted | met | A |
| Gain expansion below the 1 dB compression point | at most 0.5 dB | 0.111 dB (ff_cold) | 0 to 0.111 dB | extracted | met | A |
| Enable edge to gain within 0.5 dB of settled, -40 dBm tone at 2.14 GHz | at most 1000 ns | 346.7 ns (ss_cold) | 346.2 to 346.7 ns | schematic | met on the schematic | A |
| Input-device bias current against nominal, three sigma, before trim | -10 to 10 % | -5.23 % (tt, 3sigma of 30 samples) | -5.23 to 3.535 % | extracted | met | A |
| Enabled supply current at 1.8 V | at most 7.5 mA | 5.712 mA (tt) | 5.712 mA | extracted | met | A |
| Least Rollett K from 0.1 to 10 GHz | at least 1 | 63.08 (ff_cold) | 63.08 to 86.17 | extracted | met | A |
| Least B1 from 0.1 to 10 GHz | at least 0 | 0.01263 (ff_cold) | 0.01263 to 0.01999 | extracted | met | A |
| Whole-circuit settled transient gain, 2.14 GHz, typical corner | at least 12 dB | 20.47 dB (tt) | 20.47 dB | schematic | met on the schematic | A |
| Whole-circuit settled transient gain, 2.14 GHz | at least 12 dB | 18.99 dB (ff_hot) | 18.99 to 22.05 dB | schematic | met on the schematic | A |
| Model input P1dB at 1.95 GHz less the transistors' value | -1 to 1 dB | 0.3899 dB (tt) | 0.0511 to 0.3899 dB | model | met | A |
| Failed checks of the self-checking logic bench | at most 0 | 0 (tt) | 0 | model | met | A |
| Outputs unknown after reset | at most 0 | 0 (tt) | 0 | RTL | met | A |
| Worst setup slack at the slow and fast corners | at least 0 ns | 7.899 ns (slow and fast Liberty) | 7.899 ns | routed gate layout | met | A |
| Worst hold slack at the slow and fast corners | at least 0 ns | 0.1525 ns (slow and fast Liberty) | 0.1525 ns | routed gate layout | met | A |
| Routing and design-rule violations after detailed routing | at most 0 | 0 (routed layout) | 0 | routed gate layout | met | A |
| Input 1 dB compression at 1.95 GHz, stretch | at least -16 dBm (stretch) | -15.88 dBm (ss_cold) | -15.88 to -12.5 dBm | extracted | met (stretch) | A |
| Noise figure at 2.14 GHz, stretch | at most 3 dB (stretch) | 2.803 dB (tt) | 2.803 dB | extracted | met (stretch) | A |

Extracted means that the drawn core was simulated from its own extraction, with the coils and the bench around it. Every RF figure includes M1's gate resistance (1.98 ohm, a kit poly resistor in series with rf_in, where it is equivalent because Cin is in series), the bond wires, and the contact heads of every precision resistor (the replica's source resistor is met1, which has none, and the kit's res_high_po model holds its own heads). M2's and M3's gates sit on inner nodes, so their resistance is only in a schematic run, which adds 0.030 dB to the noise figure at tt and 0.037 dB at ff_hot (`make noise-shares`). The rows marked schematic simulate lna_core extracted and 16 standard cells from the kit's SPICE netlists. signoff calls a row schematic whenever any cell of its bench has no extracted layout.

Gain is the voltage at the mixer gate over half the source EMF. Input P1dB is read from six 40 ns steps at -40, -20, -16, -12, -8 and -4 dBm. Weak compression grows with the square of the amplitude, so between steps the compression is fitted against input power in mW, by a parabola through the first step short by 1 dB or more and its two neighbours. On tanh-shaped curves with P1dB anywhere from -22 to -6 dBm, `make test` reads P1dB within 0.1 dB.

### Frequency response

![Gain, noise figure and S11 against frequency](datasheet_frequency.png)

Gain, noise figure and S11 from 0.5 to 4 GHz at every corner, from the transistor AC sweep of the model bench (run A, extracted). Dashed lines are the limits at 2.14 GHz.

### Compression and the class-AB supply current

![Gain and current against input power](datasheet_compression.png)

Gain and current against input power at tt and at ss_cold, the corner of the least P1dB. Dots are the compress bench's six 40 ns steps, with M1's average current below and the IP's supply current as open squares where the run recorded it. The steps at tt from run A (extracted), ss_cold from run A (extracted). Solid lines are the model bench's slow ramp on the transistors, and dashed lines the model's output in 0.25 dB steps (run A, model).

The supply current rises by 10.83 mA from the first step to the last at tt, while M1's own current rises by 7.93 mA. Gain and M1 current are the compress bench's printed step figures at tt. The supply current is the current of the IP's vdd source in the same waveform, averaged over each step's 20 ns fit window in the same way (run A, extracted).

| Input power | Gain | M1 current | Supply current, tt | Supply current, ss_cold | Supply current, ss_hot | Supply current, ff_hot | Supply current, ff_cold |
|---|---|---|---|---|---|---|---|
| -40 dBm | 19.45 dB | 2.35 mA | 5.72 mA | 5.49 mA | 5.69 mA | 6.03 mA | 5.84 mA |
| -20 dBm | 19.56 dB | 2.80 mA | 6.47 mA | 6.45 mA | 6.42 mA | 6.59 mA | 6.73 mA |
| -16 dBm | 19.12 dB | 3.44 mA | 7.52 mA | 7.65 mA | 7.44 mA | 7.39 mA | 7.93 mA |
| -12 dBm | 17.41 dB | 4.78 mA | 9.45 mA | 9.75 mA | 9.31 mA | 9.06 mA | 9.93 mA |
| -8 dBm | 15.41 dB | 7.29 mA | 12.66 mA | 13.19 mA | 12.31 mA | 11.75 mA | 13.14 mA |
| -4 dBm | 13.21 dB | 10.28 mA | 16.55 mA | 16.29 mA | 15.33 mA | 15.74 mA | 17.92 mA |

### Wake-up

![Wake-up transient](datasheet_wake.png)

Gain over each 2.14 GHz period after `en` rises at tt, ss_cold, ss_hot, ff_hot, ff_cold, with `en`, `pre` and `rdy` below. The dotted line is the wake time that the bench printed. The bench simulates lna_core extracted and 16 standard cells from the kit's SPICE netlists. Run A, schematic.

`en` rises at any phase of the clock. The bench places it 1 ns after a rising clock edge, which is the slowest phase.

### Stability

![Rollett K and B1 against frequency](datasheet_stability.png)

K and B1 from 0.1 to 10 GHz at tt, ss_cold, ss_hot, ff_hot, ff_cold, port 2 at rf_out with the mixer removed. Run A, extracted.

### Supply, ground and bias

The core holds 21.8 pF of MIM decoupling across vdd and vss, with another 21.8 pF behind 8 ohm of poly, which damps its resonance with the bonds. With the vdd bond at 1 nH, Rollett K stays above 1 at every locked corner for a vss bond of up to 0.7 nH of inductance, and falls below 1 at ff_cold with 1.0 nH (`make ground-bond`, record in `doc/ground-bond.md`). Ls returns through its own ground bond, which is part of its 0.85 nH.

The bias replica copies the DC drop on Ls with a source resistor of four times Ls's series resistance. The lumped coil puts its 2.14 GHz loss at DC too, so the bias assumes 2.86 ohm of DC resistance in Ls. A drawn spiral has less. With half that resistance M1 runs 5.5% above nominal, and with twice it 10.4% below (`make bias-error`, at typical).

## Power-down current

With `bias_en` low the IP draws at most 0.1704 uA from vdd at 70 C (ff_hot, run B, extracted), and the reference keeps 49.98 uA flowing into the iref pin (ff_hot, run B, extracted). Both come from the supply bench, averaged from 0.7 to 1 us after `bias_en` falls.

| Corner | vdd current | iref current | Netlist | Run |
|---|---|---|---|---|
| ss_hot | 0.0211 uA | 49.97 uA | extracted | B |
| ff_hot | 0.1704 uA | 49.98 uA | extracted | B |

The reference current keeps flowing into its clamp in power-down. For the lowest standby current the system must switch the reference off while `en` is low.

## Layout and area

The core `lna_core` covers 42,867 um^2, a bounding box of 317.6 x 135.0 um read with KLayout from the GDS that run A extracted (build/layout/lna_core.gds). No inductor is drawn, so the area holds no coil.

![lna_core layout](lna_core_layout.png)

M1 and M2 sit in the middle as one row of 96 fingers each, every gate contacted at both ends through poly bars, with the M1 replica split into a column on each side in the same rows and finger width. The replica's source resistor is a met1 serpentine below them. M3 is one row of 36 gates above them, with its replica's four fingers at the centre. The NMOS and PMOS mirrors are common-centroid arrays in the bias cell at the lower left. The coupling MIM capacitors have their bottom plates on the driven side, so that their substrate capacitance stays off the gates and rf_out. The decoupling is a 3 by 4 array of stacked met3 and met4 MIM units at the right.

## Real-number model

The model bench of run A sets the model's parameters from the transistors (lna_core extracted) at each corner, runs the model, and prints its figures beside the transistors'. The model columns are the model's own output, and the others are transistor runs of the same bench. The largest differences are: P1dB +0.39 dB (tt), gain +0.0193 dB (ff_cold), noise figure -0.0092 dB (ff_hot), wake time +0.78 ns (ff_cold).

| Corner | P1dB, model | P1dB, steps | Error | P1dB, model at the steps | Gain, model | Gain | NF, model | NF | Wake, model | Wake |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -13.74 dBm | -14.13 dBm | +0.39 dB | -14.01 dBm | 20.40 dB | 20.39 dB | 2.80 dB | 2.81 dB | 311.1 ns | 310.3 ns |
| ss_cold | -15.81 dBm | -15.88 dBm | +0.07 dB | -15.76 dBm | 21.99 dB | 21.98 dB | 2.24 dB | 2.24 dB | 311.1 ns | 310.3 ns |
| ss_hot | -14.06 dBm | -14.11 dBm | +0.05 dB | -14.06 dBm | 20.41 dB | 20.39 dB | 3.31 dB | 3.32 dB | 311.1 ns | 310.3 ns |
| ff_hot | -12.27 dBm | -12.50 dBm | +0.23 dB | -12.36 dBm | 18.92 dB | 18.90 dB | 3.35 dB | 3.36 dB | 311.1 ns | 310.3 ns |
| ff_cold | -14.48 dBm | -14.55 dBm | +0.07 dB | -14.47 dBm | 21.14 dB | 21.12 dB | 2.02 dB | 2.03 dB | 311.1 ns | 310.3 ns |

The error is the model's P1dB from its own 0.25 dB sweep less the P1dB of the six 40 ns steps. The model picked at the same six levels is given beside it, so the difference between that column and the steps is the part of the error that the two curves make. The wake columns come from the model bench's own transient of the core with its coils, with `bias_en` and `pre` driven as the sequencer makes them and `pre` falling 308 ns after `bias_en`, and count from the `bias_en` edge. The whole circuit's wake time, with its sequencer, is the wake row above. Blocker and two-tone records on the model, with transistor runs of the blocker beside them, are in the model sweeps record (`make model-sweeps`).

## Limits of these figures

- The extraction is capacitance only. M1's gate resistance is added outside the core, and M2's and M3's only in the schematic noise run. Wire resistance is in no figure, and neither are the contact heads of the decoupling's damping resistor (Rollett K stays above 70 anywhere from 4 to 16 ohm of damping, design note "Damped supply decoupling").
- The coils are lumped models, not drawn or extracted, so their own coupling and substrate loss are not in any figure.
- The model bench compares a slow amplitude ramp with the six 40 ns steps on the same transistors. Both are fast against nothing slower than the gate feeds (Rb1 with Cin and Cgs, about 41 ns, and Rb2 with Cc, about 22 ns), so their agreement does not show that the AM-AM curve is quasi-static. The model's curve must not be used for envelopes that change slower than the ramp did.
