# selkie-lna

selkie-lna is a 2.14 GHz low-noise amplifier IP on SKY130 for the cellular modem of a wearable cardiac monitor. The modem's own transmitter leaks up to -27 dBm into the amplifier's input in the 1.92 to 1.98 GHz band, so the amplifier is built for a high input 1 dB compression point while keeping gain, noise figure and input match. It wakes from power-down in well under a microsecond for duty-cycled reception. It runs from one 1.7 to 1.9 V supply from -20 to 70 C.

The first stage is an inductively degenerated nfet_01v8 cascode biased near threshold (deep class AB), so a large signal lifts its own average current instead of clipping it. In the compression run at the typical corner, M1's average current rises from 2.35 mA at -40 dBm to 6.6 mA at -10 dBm. A pfet_01v8 common-source second stage with an inductive load restores the gain. The bias generator mirrors a 50 uA reference current into a replica of the input device with its own cascode, and that cascoded pair mirrors into M1 and M2. An enable network with power-down clamps and bias-node precharge is driven by a small SystemVerilog sequencer.

```
                  +------------------------------- lna_core -------------------------------+
 50 ohm  Lg, Q 50 |      Cin                                Cc                   Cout       |
 port --o--UUU-- rf_in --||-- g1 --[M1]--[M2]-- d1 --+-------||-- g2 --[M3]-- d2 --||-- rf_out --> mixer gate
                  |               |          |       |               |                      |
                  |              Rb1        src     Rd1             Rb2                     |
                  |               |          |       |               |                      |
                  |              vb1         |      vdd             vb2                     |
                  |  lna_bias: iref -> mirrors -> M1 and M3 replicas -> vb1, vb2; vcas        |
                  |  lna_enable: clamps on iref, vp, vb1, g1, vb2, g2; precharge across Rb1, Rb2 |
                  +-------------------------|--------------------|-----------------|--------+
                                           src                   d1                d2
                                Ls 0.8 nH (Q 4) to vss   L1 8 nH (Q 4) from vdd   L2 8.5 nH (Q 4) to vss

  clk, rst_n, en --> lna_wake (sky130_fd_sc_hd gates) --> bias_en, pre --> lna_enable;  rdy --> modem
```

## Results

Every figure below comes from one whole sign-off run, `signoff run signoff/selkie_lna.toml`, on the schematic netlists with estimated wire loads (no layout is extracted yet). Each row holds at all five corners: tt (1.8 V, 27 C), ss at 1.7 V and -20 or 70 C, ff at 1.9 V and 70 or -20 C, with the kit's resistor and capacitor corners moved with the transistors.

| Figure | Specification | Worst (corner) | Range over corners | Source |
|---|---|---|---|---|
| Gain at 2.14 GHz, mixer gate over half the EMF | at least 12 dB | 18.1 dB (ff_hot) | 18.1 to 21.2 dB | schematic |
| Noise figure at 2.14 GHz | at most 4.0 dB | 3.22 dB (ff_hot) | 1.93 to 3.22 dB | schematic |
| S11 at 2.14 GHz | at most -8 dB | -14.3 dB (ff_hot) | -18.1 to -14.3 dB | schematic |
| Input P1dB at 1.95 GHz | at least -20 dBm | -15.22 dBm (ss_cold) | -15.22 to -11.66 dBm | schematic |
| Gain expansion below P1dB | at most 0.5 dB | 0.00 dB | 0.00 dB | schematic |
| Wake-up, enable edge to gain within 0.5 dB | at most 1 us | 347 ns (ss_cold) | 346 to 347 ns | schematic |
| M1 bias current error, three sigma of 30 samples | within 10% | -6.5% (tt) | -6.5 to +4.7% | schematic |
| Enabled supply current at 1.8 V | at most 7.5 mA | 5.71 mA (tt) | | schematic |
| Least Rollett K, 0.1 to 10 GHz, mixer removed | above 1 | 171 (ff_cold) | 171 to 313 | schematic |
| Least B1, 0.1 to 10 GHz | above 0 | 0.011 (ff_cold) | 0.011 to 0.019 | schematic |
| Whole-circuit settled transient gain | at least 12 dB | 18.2 dB (ff_hot) | 18.2 to 21.2 dB | schematic |

The stretch rows are printed by the same run and gate nothing. Both are met: the noise figure at the typical corner is 2.60 dB against 3.0 dB, and input P1dB is -15.22 dBm or better at every corner against -16 dBm. The real-number model, the logic bench, the reset test and the digital flow are not built yet, so their rows stand in `signoff/pending`.

The P1dB figure is interpolated linearly (gain in dB against input power in dBm) between the two power steps that bracket the 1 dB drop. On a tanh-shaped curve this reads up to 0.38 dB below the true P1dB when it falls halfway between steps 4 dB apart. The extraction's own test of that case is kept as a listed miss (see Tests).

Other figures from the same benches, also on the schematic:

| Figure | Value | Run |
|---|---|---|
| M1 bias error with no mismatch | -0.56% at typical, -3.3% to +6.9% over the other corners | `signoff sim signoff/selkie_lna.toml mismatch --samples 0` |
| Power-down current of vdd, 70 C | 0.016 uA (ss_hot), 0.17 uA (ff_hot) | `signoff sim signoff/selkie_lna.toml supply --corner ss_hot,ff_hot` |
| Gain error at the `rdy` edge | 0.075 to 0.093 dB | `wake` bench in the sign-off run |
| Noise factor added by Rd1, L1 loss and M3, ss_hot | 0.14, 0.03, 0.29 | `ac` bench in the sign-off run |

## Running it

The main job at the typical corner, which prints every figure of every bench (not a sign-off):

    make tt

The tests (the build, the Icarus smoke bench of the sequencer, and the Python tests):

    make test

The whole sign-off, as CI runs it:

    make signoff

## CI

`.ci/run` builds everything from source, runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`. A whole run on a clean clone took 418 s on this 8-core machine. The time on 2 cores is not recorded yet.

## Tools

The project needs these on the machine: the `signoff` command, which is the project's sign-off, ngspice, Yosys with `read_slang`, Icarus Verilog, Python 3 with numpy and pytest, GNU make and patch, and the SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd). `.ci/run` installs the Debian and PyPI packages and checks that the rest is there. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`, and a run that ends `SIGNOFF FAIL` has failures that are not.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: `lna_stage1`, `lna_stage2`, `lna_bias`, `lna_enable`, `lna_core`, `lna_coil`, `lna_rf`, `selkie_lna` |
| `rtl/` | `lna_wake.sv`, the wake-up sequencer |
| `scripts/` | Yosys synthesis of the sequencer and the generator of its gate-level SPICE netlist (`build/wake/lna_wake.spice`) |
| `benches/` | ngspice decks, one a bench, and the mixer load |
| `measure/` | Compression, wake-up and noise-figure extraction that the benches run after ngspice |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, the Icarus smoke bench, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | The design review table and short notes on design failures |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | One supply for the RF path, bias, enable network and sequencer |
| rf_in | in | DC 0 V | Pad after the off-chip gate coil (10.2 nH, Q 50, in the benches) |
| rf_out | out | AC-coupled | Mixer transconductor gate, biased by the mixer |
| iref | in | 50 uA into the pin | Reference current, which keeps flowing into its clamp in power-down |
| clk | in | 26 MHz, 1.8 V | Ends the precharge, so it must run whenever `en` is high |
| en, rst_n | in | 1.8 V | Enable (asynchronous) and sequencer reset |
| rdy | out | 1.8 V | Gain settled, 18 to 19 clock cycles after `en` |

## Tests

`make test` runs the extraction tests (a tanh-compressed tone of known P1dB, unequal step gains in both orders for the expansion's greatest-rise pick, truncated and garbled waveform files, a record that never compresses, a synthetic wake-up), the noise-figure calculation on a matched 6 dB pad at 70, 27 and -20 C, the sequencer's Icarus smoke bench, its gate netlist in ngspice, and the netlist generator against broken inputs.

Two cases are listed misses, which pytest reports as expected failures and which do not fail CI. The tanh curves whose P1dB lies at -20 and -16 dBm, halfway between two power steps, are read 0.37 dB low against the 0.3 dB that the test asks.

The planted fault `tests/faults/mirror_length.patch` draws the M3-replica leg of the NMOS mirror at 0.5 um. The sign-off run applies it to a copy and requires the supply-current row to fail, which it does (9.0 mA at typical).
