# selkie-lna datasheet

selkie-lna is a 2.14 GHz low-noise amplifier IP on SKY130 for the cellular modem of a wearable cardiac monitor. The modem's own transmitter leaks up to -27 dBm into the amplifier's input in the 1.92 to 1.98 GHz band, so the amplifier is built for a high input 1 dB compression point while it keeps its gain, noise figure and input match. It wakes from power-down in well under a microsecond for duty-cycled reception, and runs from one 1.7 to 1.9 V supply from -20 to 70 C.

The first stage is an inductively degenerated nfet_01v8 cascode biased near threshold (deep class AB), so a large signal lifts its own average current instead of clipping it. A pfet_01v8 common-source second stage with an inductive load restores the gain. The bias generator makes M1's current from the 50 uA reference through a bias law, a Widlar leg over a res_high_po resistor less a constant current, so that it rises with temperature and falls with the resistance of Rd1's layer and the gain holds over the range. It mirrors that current into a replica of M1, whose cascode sits on its own node shifted down to M1's gate feed by a follower, and the reference itself into a replica of M3, and an enable network clamps every bias node in power-down and precharges the gate feeds on wake-up. The sequencer `lna_wake` drives that network from `en` and the modem clock, and raises `rdy` once the gain has settled. It runs from its own supply node, filtered from vdd by about 19 ohm and 10.4 pF, which reduces the coupling of its clock edges into the RF path. The 82nd and 83rd harmonics of the 26 MHz clock (2.132 and 2.158 GHz) fall in the receive band, and their level at rf_out is not characterised.

The IP `selkie_lna` is the drawn core `lna_core`, the three on-chip coils Ls (0.85 nH with its own ground bond), L1 (8 nH) and L2 (8.5 nH), and `lna_wake`. The coils are simulated as lumped models of Q 4, and no inductor is drawn. Every bench drives rf_in through an off-chip gate coil of 8.5 nH and Q 50 from a 50 ohm port. It loads rf_out with the mixer's transconductor (nfet_01v8, 40/0.15 um), biased from a 1:8 mirror at a fixed 200 uA, with its drain on its own supply and its source on the IP's on-chip vss, so that only the IP's own vdd is measured. The supply reaches vdd through a 1 nH bond and vss reaches board ground through 0.3 nH, both lossless.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | One supply for the RF path, bias, enable network and sequencer |
| rf_in | in | DC 0 V | Pad after the off-chip gate coil |
| rf_out | out | AC-coupled | Mixer transconductor gate, biased by the mixer |
| iref | in | 50 uA into the pin | Reference current from a source whose compliance ends at vdd. The IP opens it in power-down |
| clk | in | 26 MHz, 1.8 V | Ends the precharge, so it must run whenever `en` is high. Gated inside the IP while `en` is low |
| en, rst_n | in | 1.8 V | Enable (asynchronous) and sequencer reset. Hold `rst_n` low until vdd is within 1.7 to 1.9 V. `rdy` is valid only after a reset or a low `en` |
| rdy | out | 1.8 V | Gain settled, 6 to 7 clock cycles after `en` |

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
| B | `signoff run signoff/selkie_lna_bal.toml` | whole sign-off of the balanced output, verdict SIGNOFF PASS (signoff 1.6c) |

## Figures

| Figure | Limit | Worst (corner) | Range | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Gain at 2.14 GHz, mixer gate over half the source EMF | at least 12 dB | 19.81 dB (ff_hot) | 19.81 to 21.18 dB | extracted | met | A |
| Noise figure at 2.14 GHz from .noise | at most 4 dB | 3.432 dB (ss_hot) | 2.007 to 3.432 dB | extracted | met | A |
| Input reflection S11 at 2.14 GHz | at most -8 dB | -10.99 dB (ff_hot) | -12.12 to -10.99 dB | extracted | met | A |
| Input 1 dB compression at 1.95 GHz, six 40 ns power steps | at least -20 dBm | -14.81 dBm (ff_cold) | -14.81 to -13.75 dBm | extracted | met | A |
| Gain expansion below the 1 dB compression point | at most 0.5 dB | 0.221 dB (ss_cold) | 0 to 0.221 dB | extracted | met | A |
| Enable edge to gain within 0.5 dB of settled, -40 dBm tone at 2.14 GHz | at most 1000 ns | 193 ns (ss_cold) | 192.5 to 193 ns | schematic | met on the schematic | A |
| Input-device bias current against nominal, three sigma, before trim | -10 to 10 % | -6.965 % (tt, 3sigma of 30 samples) | -6.965 to 2.82 % | extracted | met | A |
| Enabled supply current at 1.8 V | at most 7.5 mA | 5.899 mA (tt) | 5.899 mA | schematic | met on the schematic | A |
| Least Rollett K from 0.1 to 10 GHz | at least 1 | 63.46 (ff_cold) | 63.46 to 91.58 | extracted | met | A |
| Least B1 from 0.1 to 10 GHz | at least 0 | 0.01263 (ff_cold) | 0.01263 to 0.01999 | extracted | met | A |
| Whole-circuit settled transient gain, 2.14 GHz, typical corner | at least 12 dB | 20.46 dB (tt) | 20.46 dB | schematic | met on the schematic | A |
| Whole-circuit settled transient gain, 2.14 GHz | at least 12 dB | 19.89 dB (ff_hot) | 19.89 to 21.27 dB | schematic | met on the schematic | A |
| Model input P1dB at 1.95 GHz less the transistors' value | -1 to 1 dB | 0.358 dB (ff_hot) | 0.0325 to 0.358 dB | model | met | A |
| Failed checks of the self-checking logic bench | at most 0 | 0 (tt) | 0 | model | met | A |
| Outputs unknown after reset | at most 0 | 0 (tt) | 0 | RTL | met | A |
| Worst setup slack at the slow and fast corners | at least 0 ns | 7.938 ns (slow and fast Liberty) | 7.938 ns | routed gate layout | met | A |
| Worst hold slack at the slow and fast corners | at least 0 ns | 0.1518 ns (slow and fast Liberty) | 0.1518 ns | routed gate layout | met | A |
| Routing and design-rule violations after detailed routing | at most 0 | 0 (routed layout) | 0 | routed gate layout | met | A |
| Input 1 dB compression at 1.95 GHz, stretch | at least -16 dBm (stretch) | -14.81 dBm (ff_cold) | -14.81 to -13.75 dBm | extracted | met (stretch) | A |
| Noise figure at 2.14 GHz, stretch | at most 3 dB (stretch) | 2.808 dB (tt) | 2.808 dB | extracted | met (stretch) | A |
| Power-down current from vdd and into the reference pin together, clk running at 26 MHz | at most 1 uA | 0.5693 uA (ff_hot) | 0.1748 to 0.5693 uA | schematic | met on the schematic | A |
| Enable edge to gain within 0.5 dB of settled, en just after a clock edge (the slowest phase) | at most 200 ns | 193 ns (ss_cold) | 192.5 to 193 ns | schematic | met on the schematic | A |
| Enable edge to gain within 0.5 dB of settled, en 2 ns before a clock edge | at most 200 ns | 157.5 ns (ss_cold en_delay_ns=36.46) | 157.5 ns | schematic | met on the schematic | A |
| Rdy edge less the moment the gain settled, at the slowest phase | 0 to 100 ns | 76.17 ns (ss_cold) | 75.67 to 76.17 ns | schematic | met on the schematic | A |
| Rdy edge less the moment the gain settled, en 2 ns before a clock edge | 0 to 100 ns | 76.17 ns (ss_cold en_delay_ns=36.46) | 76.17 ns | schematic | met on the schematic | A |
| Noise figure at 2.14 GHz with M2's and M3's gate resistance drawn into the core | at most 3.5 dB | 3.472 dB (ss_hot) | 2.034 to 3.472 dB | extracted | met | A |
| Input 1 dB compression at 1.95 GHz, the budget over the range | at least -15 dBm | -14.81 dBm (ff_cold) | -14.81 to -13.75 dBm | extracted | met | A |
| Input reflection at 2.14 GHz, no worse than before the bias law | at most -10.4 dB | -10.99 dB (ff_hot) | -12.12 to -10.99 dB | extracted | met | A |
| Input reflection at 2.14 GHz, the aim | at most -11 dB (stretch) | -10.99 dB (ff_hot) | -12.12 to -10.99 dB | extracted | missed (stretch) | A |
| Enabled supply current, the bias law's legs included | at most 6 mA | 5.899 mA (tt) | 5.899 mA | schematic | met on the schematic | A |
| Enabled supply current at 70 C, the bias law's legs included | at most 7 mA | 6.993 mA (ff_hot) | 5.706 to 6.993 mA | schematic | met on the schematic | A |
| M1's current against the law generator's own output times the designed 24, no mismatch | -3 to 3 % | -2.549 % (ff_cold) | -2.549 to 2.502 % | extracted | met | A |

Extracted means that the drawn core was simulated from its own extraction, with the coils and the bench around it. Every RF figure includes M1's gate resistance (1.98 ohm, a kit poly resistor in series with rf_in, where it is equivalent because Cin is in series), the bond wires, and the contact heads of every precision resistor (the replica's source resistor is met1, which has none, and the kit's res_high_po model holds its own heads). M2's and M3's gates sit on inner nodes, so the `gate_noise` bench draws their resistance into a copy of the extracted core, and its row gives the noise figure with them. The rows marked schematic simulate lna_core extracted and 10 standard cells from the kit's SPICE netlists. signoff calls a row schematic whenever any cell of its bench has no extracted layout.

Gain is the voltage at the mixer gate over half the source EMF. Input P1dB is read from six 40 ns steps at -40, -20, -16, -12, -8 and -4 dBm. Weak compression grows with the square of the amplitude, so between steps the compression is fitted against input power in mW, by a parabola through the first step short by 1 dB or more and its two neighbours. On tanh-shaped curves with P1dB anywhere from -22 to -6 dBm, `make test` reads P1dB within 0.1 dB.

### Frequency response

![Gain, noise figure and S11 against frequency](datasheet_frequency.png)

Gain, noise figure and S11 from 0.5 to 4 GHz at every corner, from the transistor AC sweep of the model bench (run A, extracted). Dashed lines are the limits at 2.14 GHz.

### Compression and the class-AB supply current

![Gain and current against input power](datasheet_compression.png)

Gain and current against input power at tt and at ff_cold, the corner of the least P1dB. Dots are the compress bench's six 40 ns steps, with M1's average current below and the IP's supply current as open squares where the run recorded it. The steps at tt from run A (extracted), ff_cold from run A (extracted). Solid lines are the model bench's slow ramp on the transistors, and dashed lines the model's output in 0.25 dB steps (run A, model).

The supply current rises by 10.77 mA from the first step to the last at tt, while M1's own current rises by 7.92 mA. Gain and M1 current are the compress bench's printed step figures at tt. The supply current is the current of the IP's vdd source in the same waveform, averaged over each step's 20 ns fit window in the same way (run A, extracted).

| Input power | Gain | M1 current | Supply current, tt | Supply current, ss_cold | Supply current, ss_hot | Supply current, ff_hot | Supply current, ff_cold |
|---|---|---|---|---|---|---|---|
| -40 dBm | 19.47 dB | 2.36 mA | 5.90 mA | 4.99 mA | 5.71 mA | 6.99 mA | 6.12 mA |
| -20 dBm | 19.58 dB | 2.80 mA | 6.64 mA | 5.86 mA | 6.42 mA | 7.56 mA | 6.99 mA |
| -16 dBm | 19.10 dB | 3.42 mA | 7.66 mA | 7.01 mA | 7.40 mA | 8.38 mA | 8.14 mA |
| -12 dBm | 17.54 dB | 4.75 mA | 9.54 mA | 9.08 mA | 9.25 mA | 9.99 mA | 10.09 mA |
| -8 dBm | 15.29 dB | 7.28 mA | 12.75 mA | 12.59 mA | 12.29 mA | 12.63 mA | 13.26 mA |
| -4 dBm | 13.17 dB | 10.28 mA | 16.68 mA | 15.93 mA | 15.36 mA | 16.44 mA | 18.04 mA |

### Wake-up

![Wake-up transient](datasheet_wake.png)

Gain over each 2.14 GHz period after `en` rises at tt, ss_cold, ss_hot, ff_hot, ff_cold, with `en`, `pre` and `rdy` below. The dotted line is the wake time that the bench printed. The bench simulates lna_core extracted and 10 standard cells from the kit's SPICE netlists. Run A, schematic.

`en` rises at any phase of the clock. The bench places it 1 ns after a rising clock edge, the slowest phase, at every corner, and 2 ns before one, the fastest phase and so the shortest precharge, at ss_cold, where the precharge plateau is slowest. The IP starts from standby in both, with the clock running and the reference's output in triode.

### Stability

![Rollett K and B1 against frequency](datasheet_stability.png)

K and B1 from 0.1 to 10 GHz at tt, ss_cold, ss_hot, ff_hot, ff_cold, port 2 at rf_out with the mixer removed. Run A, extracted.

### Supply, ground and bias

The core holds 21.8 pF of MIM decoupling across vdd and vss, with another 21.8 pF behind 8 ohm of poly, which damps its resonance with the bonds. With the vdd bond at 1 nH, Rollett K stays above 1 at every locked corner for a vss bond of up to 0.7 nH of inductance, and falls below 1 at ff_cold with 1.0 nH (`make ground-bond`, record in `doc/ground-bond.md`). Ls returns through its own ground bond, which is part of its 0.85 nH.

The bias replica copies the DC drop on Ls with a source resistor of four times Ls's series resistance. The lumped coil puts its 2.14 GHz loss at DC too, so the bias assumes 2.86 ohm of DC resistance in Ls. A drawn spiral has less. With half that resistance M1 runs 5.6% above what the bias law asks, and with twice it 10.4% below (`make bias-error`, at typical).

## Power-down current

With `en` low and `clk` running at 26 MHz, the IP draws at most 0.5693 uA at 70 C from vdd and into the iref pin together (ff_hot, run A, schematic). The supply bench simulates the whole circuit with its sequencer and averages from 0.7 to 1 us after `en` falls. The sequencer's cells carry no wiring capacitance in this run, so the clock's share of these figures is understated.

| Corner | vdd current | iref current | Together | Netlist | Run |
|---|---|---|---|---|---|
| ss_hot | 0.1914 uA | 0.0002756 uA | 0.1917 uA | schematic | A |
| ff_hot | 0.5653 uA | 0.004023 uA | 0.5693 uA | schematic | A |

In power-down the IP opens the iref path with a series switch and clamps the mirror's own input to vss, so the reference's output device falls into triode and only leakage flows into the pin. The sequencer's clock is gated by `en`, so a running `clk` costs only the gate's latch. The bench's reference is the output of a PMOS mirror from vdd fed with 50 uA, as a system's is.

## Balanced output

The balanced version drives both gates of a double-balanced mixer's transconductor pair from an on-chip balun, `lna_balun`, in place of L2. Its primary (7 nH) runs from d2 to vss as stage 2's load, and its centre-tapped secondary (13 nH end to end, coupling factor 0.7) drives the two gates. Both coils are lumped models of Q 4, with the interwinding capacitance and the capacitance to substrate split at their ends. The centre tap carries the mixer's gate bias and is bypassed on chip by 1.25 pF, which also sets the balance: held at a hard AC ground, the secondary would put out_p 1.8 dB below out_n, because the interwinding capacitance feeds out_p from d2. rf_out is left open, so Cout hangs on d2, and 30 kohm of kit poly holds it at vss. The core, the input coils and the sequencer are those of the single-ended IP, as `selkie_lna_bal`.

| Port | Direction | Level | Use |
|---|---|---|---|
| out_p, out_n | out | DC at the centre tap | The two transconductor gates of a double-balanced mixer |
| ct | in | the mixer's gate bias | Centre tap of the balun's secondary, bypassed on chip |

Every other port is as above. Gain is the differential voltage between the mixer gates over half the source EMF. The benches load the gates with two nfet_01v8 transconductors of 40/0.15 um, biased at 200 uA each from a 1:8 mirror through 10 kohm into the centre tap, with their drains through 200 ohm to the mixer's own supply. Stability is measured at a differential port made by an ideal 1:1 transformer across the two gates, a measuring instrument returned to the on-chip vss, with the mixer removed and the centre tap held by 10 kohm. The balanced output has its own sign-off configuration, `signoff/selkie_lna_bal.toml`, with the specification's binding rows and its own rows for balance, at the same five corners.

| Figure | Limit | Worst (corner) | Range | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Gain at 2.14 GHz, differential voltage between the mixer gates over half the source EMF | at least 12 dB | 18.36 dB (ss_hot) | 18.36 to 20.01 dB | extracted | met | B |
| Noise figure at 2.14 GHz from .noise, differential output | at most 4 dB | 3.469 dB (ss_hot) | 2.031 to 3.469 dB | extracted | met | B |
| Input reflection S11 at 2.14 GHz | at most -8 dB | -9.995 dB (ff_hot) | -10.63 to -9.995 dB | extracted | met | B |
| Input 1 dB compression at 1.95 GHz, six 40 ns power steps, differential output | at least -20 dBm | -14.82 dBm (ff_cold) | -14.82 to -11.59 dBm | extracted | met | B |
| Gain expansion below the 1 dB compression point | at most 0.5 dB | 0 dB (tt) | 0 dB | extracted | met | B |
| Enabled supply current at 1.8 V | at most 7.5 mA | 5.903 mA (tt) | 5.903 mA | schematic | met on the schematic | B |
| Least Rollett K from 0.1 to 10 GHz, differential output port | at least 1 | 99.37 (ff_cold) | 99.37 to 156.6 | extracted | met | B |
| Least B1 from 0.1 to 10 GHz, differential output port | at least 0 | 0.1776 (ff_cold) | 0.1776 to 0.178 | extracted | met | B |
| Model input P1dB at 1.95 GHz less the transistors' value, balanced output | -1 to 1 dB | 0.2879 dB (ff_cold) | 0.1193 to 0.2879 dB | model | met | B |
| Amplitude of out_p over out_n at 1.95 GHz | -1 to 1 dB | -0.4152 dB (ss_hot) | -0.4152 to -0.1774 dB | extracted | met | B |
| Amplitude of out_p over out_n at 2.14 GHz | -1 to 1 dB | -0.2282 dB (ss_hot) | -0.2282 to -0.02217 dB | extracted | met | B |
| Phase of out_p against out_n at 1.95 GHz | 170 to 190 deg | 178 deg (ff_hot) | 178 to 178.4 deg | extracted | met | B |
| Phase of out_p against out_n at 2.14 GHz | 170 to 190 deg | 177.5 deg (ff_hot) | 177.5 to 177.9 deg | extracted | met | B |
| Noise figure at 2.14 GHz with M2's and M3's gate resistance drawn into the core | at most 4 dB | 3.508 dB (ss_hot) | 2.058 to 3.508 dB | extracted | met | B |
| Input 1 dB compression at 1.95 GHz, stretch | at least -16 dBm (stretch) | -14.82 dBm (ff_cold) | -14.82 to -11.59 dBm | extracted | met (stretch) | B |
| Noise figure at 2.14 GHz, stretch | at most 3 dB (stretch) | 2.841 dB (tt) | 2.841 dB | extracted | met (stretch) | B |

The rows marked schematic simulate lna_core extracted and 10 standard cells from the kit's SPICE netlists.

![Balance against frequency](datasheet_balance.png)

out_p over out_n in amplitude and phase from 1.5 to 3 GHz at every corner, from the ac bench. Dashed lines are the limits of the balance rows, dotted lines the two carriers. Run B, extracted.

## Layout and area

The core `lna_core` covers 55,454 um^2, a bounding box of 380.6 x 145.7 um read with KLayout from the GDS that run A extracted (build/layout/lna_core.gds). No inductor is drawn, so the area holds no coil.

![lna_core layout](lna_core_layout.png)

M1 and M2 sit in the middle as one row of 96 fingers each, every gate contacted at both ends through poly bars, with the M1 replica split into a column on each side in the same rows and finger width. The replica's source resistor is a met1 serpentine below them. M3 is one row of 36 gates above them, with its replica's four fingers at the centre. The bias law's NMOS units and the PMOS mirror are common-centroid arrays in the bias cell at the lower left, with the PMOS mirror's cascodes in their own well beside it. The coupling MIM capacitors have their bottom plates on the driven side, so that their substrate capacitance stays off the gates and rf_out. The decoupling is a 3 by 4 array of stacked met3 and met4 MIM units at the right.

## Real-number model

The model bench of run A sets the model's parameters from the transistors (lna_core extracted) at each corner, runs the model, and prints its figures beside the transistors'. The model columns are the model's own output, and the others are transistor runs of the same bench. The largest differences are: P1dB +0.358 dB (ff_hot), gain +0.0262 dB (ff_cold), noise figure -0.0094 dB (ss_hot), wake time +2.7 ns (tt).

| Corner | P1dB, model | P1dB, steps | Error | P1dB, model at the steps | Gain, model | Gain | NF, model | NF | Wake, model | Wake |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -13.89 dBm | -14.04 dBm | +0.16 dB | -13.91 dBm | 20.40 dB | 20.39 dB | 2.80 dB | 2.81 dB | 157.2 ns | 154.5 ns |
| ss_cold | -14.14 dBm | -14.17 dBm | +0.03 dB | -14.04 dBm | 20.70 dB | 20.69 dB | 2.65 dB | 2.66 dB | 157.2 ns | 154.9 ns |
| ss_hot | -13.74 dBm | -13.91 dBm | +0.17 dB | -13.79 dBm | 20.14 dB | 20.13 dB | 3.42 dB | 3.43 dB | 157.2 ns | 154.9 ns |
| ff_hot | -13.39 dBm | -13.75 dBm | +0.36 dB | -13.65 dBm | 19.82 dB | 19.81 dB | 2.98 dB | 2.98 dB | 157.2 ns | 154.9 ns |
| ff_cold | -14.60 dBm | -14.81 dBm | +0.21 dB | -14.65 dBm | 21.20 dB | 21.18 dB | 2.00 dB | 2.01 dB | 157.2 ns | 154.9 ns |

The error is the model's P1dB from its own 0.25 dB sweep less the P1dB of the six 40 ns steps. The model picked at the same six levels is given beside it, so the difference between that column and the steps is the part of the error that the two curves make. The wake columns come from the model bench's own transient of the core with its coils, with `bias_en` and `pre` driven as the sequencer makes them and `pre` falling 153.8 ns after `bias_en`, and count from the `bias_en` edge. The whole circuit's wake time, with its sequencer, is the wake row above. Blocker and two-tone records on the model, with transistor runs of the blocker beside them, are in the model sweeps record (`make model-sweeps`).

## Limits of these figures

- The extraction is capacitance only. M1's gate resistance is added outside the core, and M2's and M3's only in the gate-noise run. Wire resistance is in no figure, and neither are the contact heads of the decoupling's damping resistor (Rollett K stays above 70 anywhere from 4 to 16 ohm of damping, design note "Damped supply decoupling").
- The coils are lumped models, not drawn or extracted, so their own coupling and substrate loss are not in any figure.
- The model bench compares a slow amplitude ramp with the six 40 ns steps on the same transistors. Both are fast against nothing slower than the gate feeds (Rb1 with Cin and Cgs, about 41 ns, and Rb2 with Cc, about 22 ns), so their agreement does not show that the AM-AM curve is quasi-static. The model's curve must not be used for envelopes that change slower than the ramp did.
