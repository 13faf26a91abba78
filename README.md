# selkie-lna

selkie-lna is a 2.14 GHz low-noise amplifier IP on SKY130 for the cellular modem of a wearable cardiac monitor. The modem's own transmitter leaks up to -27 dBm into the amplifier's input in the 1.92 to 1.98 GHz band, so the amplifier is built for a high input 1 dB compression point while keeping gain, noise figure and input match. It wakes from power-down in well under a microsecond for duty-cycled reception. It runs from one 1.7 to 1.9 V supply from -20 to 70 C.

The first stage is an inductively degenerated nfet_01v8 cascode biased near threshold (deep class AB), so a large signal lifts its own average current instead of clipping it. In the compression run at the typical corner, M1's average current rises from 2.38 mA at -40 dBm to 10.3 mA at -4 dBm. A pfet_01v8 common-source second stage with an inductive load restores the gain. The bias generator mirrors a 50 uA reference current into a replica of the input device with its own cascode, and that cascoded pair mirrors into M1 and M2. An enable network with power-down clamps and bias-node precharge is driven by a small SystemVerilog sequencer.

```
                  +------------------------------- lna_core -------------------------------+
 50 ohm  Lg, Q 50 |      Cin                                Cc                   Cout       |
 port --o--UUU-- rf_in --||-- g1 --[M1]--[M2]-- d1 --+-------||-- g2 --[M3]-- d2 --||-- rf_out --> mixer gate
                  |               |          |       |               |                      |
                  |              Rb1        src     Rd1             Rb2                     |
                  |               |          |       |               |                      |
                  |              vb1         |      vdd             vb2                     |
                  |  lna_bias: iref -> mirrors -> M1 and M3 replicas -> vb1, vb2; vcas        |
                  |  lna_enable: iref switch; clamps on vp, vb1, g1, vb2, g2; precharge        |
                  |  lna_decap: 21.8 pF across vdd and vss, and 21.8 pF behind 8 ohm              |
                  +-------------------------|--------------------|-----------------|--------+
                                           src                   d1                d2
                       Ls 0.85 nH (Q 4) to its ground bond   L1 8 nH (Q 4) from vdd   L2 8.5 nH (Q 4) to vss

  clk, rst_n, en --> lna_wake (sky130_fd_sc_hd gates) --> bias_en, pre --> lna_enable;  rdy --> modem
```

## Results

Every figure below comes from one whole sign-off run, `make signoff` (that is, `signoff run` on `signoff/selkie_lna.toml` and `signoff/lna_core.toml`), on the drawn core `lna_core` extracted with its capacitance and simulated with its coils and the mixer load. Each row holds at all five corners: tt (1.8 V, 27 C), ss at 1.7 V and -20 or 70 C, ff at 1.9 V and 70 or -20 C, with the kit's resistor and capacitor corners moved with the transistors.

Every RF figure includes the parasitics that the kit's models and the extraction leave out. M1's gate resistance (1.98 ohm from the drawn gates) is a kit poly resistor in series with rf_in outside the core, where it is equivalent because Cin is in series. The supply reaches vdd through a 1 nH bond and vss reaches board ground through 0.3 nH, Ls returns through its own ground bond, and the mixer load returns to the on-chip vss. Every precision resistor's contact heads are in its simulated value: the replica's source resistor is met1, which has none, and the kit's res_high_po model holds its own. M2's and M3's gates sit on inner nodes, so the `gate_noise` bench draws their resistance (1.98 and 5.24 ohm) into a copy of the extracted core, beside the devices that it finds by their channels on d1 and d2, and its row holds the noise figure with them. Wire resistance is in no figure.

| Figure | Specification | Worst (corner) | Range over corners | Source |
|---|---|---|---|---|
| Gain at 2.14 GHz, mixer gate over half the EMF | at least 12 dB | 19.81 dB (ff_hot) | 19.81 to 21.18 dB | extracted |
| Noise figure at 2.14 GHz | at most 4.0 dB | 3.43 dB (ss_hot) | 2.01 to 3.43 dB | extracted |
| S11 at 2.14 GHz | at most -8 dB | -10.99 dB (ff_hot) | -12.12 to -10.99 dB | extracted |
| Input P1dB at 1.95 GHz | at least -20 dBm | -14.81 dBm (ff_cold) | -14.81 to -13.75 dBm | extracted |
| Gain expansion below P1dB | at most 0.5 dB | 0.22 dB (ss_cold) | 0 to 0.22 dB | extracted |
| Wake-up, enable edge to gain within 0.5 dB | at most 1 us | 193.0 ns (ss_cold) | 192.5 to 193.0 ns | extracted core, sequencer from the kit's cell netlists |
| M1 bias current error, three sigma of 30 samples | within 10% | -6.96% (tt) | -6.96 to +2.82% | extracted |
| Enabled supply current at 1.8 V, sequencer included | at most 7.5 mA | 5.90 mA (tt) | | extracted core, sequencer from the kit's cell netlists |
| Least Rollett K, 0.1 to 10 GHz, mixer removed | above 1 | 63.5 (ff_cold) | 63.5 to 91.6 | extracted |
| Least B1, 0.1 to 10 GHz | above 0 | 0.0126 (ff_cold) | 0.0126 to 0.0200 | extracted |
| Whole-circuit settled transient gain | at least 12 dB | 19.89 dB (ff_hot) | 19.89 to 21.27 dB | extracted core, sequencer from the kit's cell netlists |
| Standby, vdd and the iref pin together, `clk` running (design review budget) | at most 1 uA | 0.569 uA (ff_hot) | 0.175 to 0.569 uA | extracted core, sequencer from the kit's cell netlists without wiring capacitance, so the clock's share is understated |
| Wake-up, `en` 1 ns after a clock edge (design review budget) | at most 200 ns | 193.0 ns (ss_cold) | 192.5 to 193.0 ns | extracted core, sequencer from the kit's cell netlists |
| Wake-up, `en` 2 ns before a clock edge, ss_cold (design review budget) | at most 200 ns | 157.5 ns | | extracted core, sequencer from the kit's cell netlists |
| `rdy` after the gain has settled, either phase (design review budget) | 0 to 100 ns | 76.2 ns (ss_cold) | 75.7 to 76.2 ns | extracted core, sequencer from the kit's cell netlists |
| Noise figure with M2's and M3's gate resistance (design review budget) | at most 3.5 dB | 3.47 dB (ss_hot) | 2.03 to 3.47 dB | extracted |
| Input P1dB at 1.95 GHz (design review budget) | at least -15 dBm | -14.81 dBm (ff_cold) | | extracted |
| S11 at 2.14 GHz (design review budget, and its -11 dB aim) | at most -10.4 dB | -10.99 dB (ff_hot) | | extracted |
| Enabled supply current, the law's legs included (design review budget) | at most 6.0 mA at tt, 7.0 mA at 70 C | 5.90 mA (tt), 6.99 mA (ff_hot) | 5.71 to 6.99 mA at 70 C | extracted core, sequencer from the kit's cell netlists |
| M1 against 24 times the law generator's output, no mismatch (design review budget) | within 3% | -2.55% (ff_cold) | -2.55 to +2.50% | extracted |
| Core area | | 55,454 um^2 | | layout |
| Model P1dB less the transistors' steps | within 1.0 dB | +0.36 dB (ff_hot) | +0.03 to +0.36 dB | model against extracted |
| Failed checks of the sequencer's bench around the model | none | 0 of 103 (tt) | | model and RTL |
| Outputs unknown after reset (Icarus) | none | 0 | | RTL |
| Worst setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 7.94 and 0.152 ns | | routed `lna_wake` |
| Routing violations | none | 0 | | routed `lna_wake` |

The sequencer `lna_wake` is not laid out yet, so the rows of the supply and wake benches simulate its Yosys gate netlist through the kit's standard-cell SPICE, and the sign-off report calls those rows schematic. The stretch rows are printed by the same run and gate nothing. The noise figure at the typical corner is 2.81 dB against the stretch 3.0 dB, and input P1dB meets the stretch -16 dBm at every corner. The S11 aim of -11 dB is missed at ff_hot by 0.01 dB. The datasheet, `doc/datasheet.md`, gives every figure with the run that made it, with plots of the frequency response, compression, wake-up and stability (`make datasheet`). It also states the ground inductance allowed and the DC resistance of Ls that the bias assumes.

The compression steps are -40, -20, -16, -12, -8 and -4 dBm. Weak compression grows with the square of the amplitude, so P1dB is read from the compression against input power in mW, by a parabola through the first step that is short by 1 dB or more and its two neighbours. Read linearly in dB against dBm, the same steps put a tanh-shaped curve up to 0.37 dB low halfway between two steps.

Other figures, also from the extracted core:

| Figure | Value | Run |
|---|---|---|
| M1 bias error, 300 fixed-seed samples at typical | mean -1.53%, sigma 1.99%, three sigma -7.50% and +4.43% | `make mismatch-300` (table in `doc/mismatch-300.md`) |
| M1 average current against input power, tt | 2.36 mA at -40 dBm, 4.75 mA at -12 dBm, 10.3 mA at -4 dBm | `compress` bench in the sign-off run |
| Gain error at the `rdy` edge | -0.14 to +0.36 dB | `wake` bench in the sign-off run |
| Standby of the sequencer's gate netlist alone, ff, 1.9 V, 70 C, `clk` running and stopped | 0.337 uA and 0.0012 uA | `make wake-standby` (schematic) |

In power-down the IP opens the iref path with a series switch (nfet_01v8, 100/0.15 um) and clamps the mirror's own input to vss, so the reference's output falls into triode and only leakage flows into the pin. The sequencer gates its own clock with `en` through a latch, so a running `clk` costs only the latch's clock input. The benches' reference is the output of a PMOS mirror from its own supply at vdd, fed 50 uA into its diode, as a system's is. The datasheet gives the standby current at 70 C split into vdd and the pin.

M1's bias follows a law. The cell `lna_law` feeds the PMOS mirror from a Widlar leg of twenty 10/2 um reference units over a 4 um `res_high_po` resistor, less a constant 75 uA taken back from its own reference unit and a 2:3 PMOS mirror, so M1's current rises with absolute temperature and falls with the sheet resistance of the layer that Rd1 is made of. At tt it delivers 98.9 uA and M1 draws 2.35 mA. The cell alone moves from 0.73 (ff, high resistance, -20 C) to 1.31 (ss, low resistance, 70 C) times its typical output, close to T/R where temperature and resistance move together and up to 9% off it where they oppose (design note "M1 bias law"). M3 stays at a constant current. The replica's cascode M2r has its drain on its own node vdr, which a low-threshold follower shifts down to vb1, and the PMOS mirror is cascoded, so M1 follows the law generator's output within 3% at the five corners (design notes "Replica cascode bias" and "Cascode length and the wake at ss_cold").

Over the five corners and the six crossings, `make crossings` gives on the extracted core a gain span of 2.66 dB (19.28 to 21.94 dB, 5.6 dB before the law), a noise figure with M2's and M3's gate resistance of at most 3.47 dB (ss_hot), P1dB of at least -14.81 dBm (ff_cold) and expansion of at most 0.34 dB. S11 reaches -10.07 dB at ff with high resistance and capacitance, 1.9 V and 70 C, against the budget of -10.4 dB, and is listed in `signoff/pending` (design note "Input match at the fast, high-resistance crossing with the bias law").

M1 against 24 times the law generator's own output with no mismatch, from `make bias-error` (extracted), in percent:

| tt | ss_cold | ss_hot | ff_hot | ff_cold | ss_cold_1v9 | ff_hot_1v7 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| -0.60 | -2.34 | +1.81 | +2.50 | -2.55 | -1.34 | +0.96 | -6.63 | -2.85 | +1.98 | +7.28 |

The design review bounds this at 3% at the five corners, where the `bias_systematic` row of the sign-off run judges it. The crossings where the resistor corner runs against the transistor corner fall outside, because the replica's met1 source resistor follows the metal corner and temperature while the coil model's resistance is fixed.

The noise factor that Rd1, the loss of L1 and M3 add is 0.11, 0.03 and 0.18 at typical, 0.12, 0.04 and 0.20 at ss_hot, and 0.15, 0.04 and 0.30 at ff_hot. These shares name devices inside the core, so they come from the schematic alone (`make noise-shares`).

### Model

`model/selkie_lna.sv` is a complex-envelope model of the amplifier for system and logic simulation in Verilator, described in `doc/model.md`. The `model` bench writes its parameters at each corner from the extracted core with its coils (AC and .noise, a slow amplitude ramp at 1.95 GHz, a wake-up transient driven by `bias_en` and `pre`), runs it, and compares its P1dB with the compress bench's six steps on the same corner. The model's P1dB from its own 0.25 dB sweep lies 0.05 to 0.39 dB above the steps' reading, and picked at the six step levels alone it reads 0.05 to 0.14 dB above them. The ramp and the steps agree, but both are about as fast as the 41 ns gate feed, so this does not show that the AM-AM curve is quasi-static.

The blocker case that the modem meets, and a two-tone intercept, run on the model outside CI (`make model-sweeps`, record in `doc/model-sweeps.md`). At typical a -27 dBm blocker at 1.95 GHz changes the gain of a -50 dBm wanted tone at 2.14 GHz by +0.17 dB on the extracted core and -0.03 dB on the model, and a -13 dBm blocker by -3.26 and -4.01 dB.

The `logic` bench runs `rtl/lna_wake.sv` around the model in Verilator (`benches/logic/logic_tb.sv`), with wake-up tables from its own transistor run at typical, and the Icarus reset test (`benches/logic/reset_tb.sv`). The `flow` bench takes `lna_wake` through the stock OpenROAD flow on sky130hd (`benches/flow/flow_wake.sh`), times it against the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, which lie outside the IP's own range on both sides, and counts routing violations.

### Range crossings

Each block's shortest bench (ac, stability, supply, compress and the gate-noise run) was run on the extracted core at the five corners and at the crossings that the ranges allow: slow transistors at 1.9 V and -20 C, fast transistors at 1.7 V and 70 C, and slow transistors with low resistance and capacitance at 1.7 V, fast ones with high resistance and capacitance at 1.9 V, each at -20 and 70 C. The wake bench ran at the three slow crossings with `en` 2 ns before a clock edge, which gives the shortest precharge. The tables, with the commands that made them, are in `doc/crossings.md`. Every binding row and the standby and wake budgets hold there. S11 misses its budget of the gain held over the range at one crossing, as above, and the stretch noise figure of 3.0 dB is missed at the hot corners.

## Balanced output

The balanced version, `selkie_lna_bal`, drives both gates of a double-balanced mixer's transconductor pair from an on-chip balun in place of L2. It uses the same drawn core, input coils and sequencer. `lna_balun` is a lumped transformer: a 7 nH primary from d2 to vss as stage 2's load, a centre-tapped 13 nH secondary, coupling factor 0.7, both coils of Q 4, with 130 fF of interwinding capacitance and the capacitance to substrate split at the winding ends. `lna_rf_bal` is the core with Ls, L1 and the balun, with rf_out left open so that Cout hangs on d2 (30 kohm of kit poly holds it at vss for the operating point), and a 1.25 pF MIM bypass on the centre tap, which carries the mixer's gate bias. Gain is the differential voltage between the two mixer gates over half the source EMF.

```
                    lna_core                          lna_balun
 rf_in --> stage 1 --> stage 2 -- d2 --+------.   .------------ out_p --> mixer gate
                                       |      )   (
                                 Cout -+ 7 nH )   ( 13 nH ----- ct <-- mixer bias, 1.25 pF to vss
                           rf_out, open       )   (
                                        vss --'   '------------ out_n --> mixer gate
```

It has its own configuration, `signoff/selkie_lna_bal.toml`, of kind models on the extracted core, at the five locked corners, which includes the locked limits file `signoff/selkie_lna_bal.limits.toml`. That file holds the five corners of the single-ended output's limits and the specification's binding rows for this output. The configuration adds rows for the balance at 1.95 and 2.14 GHz (amplitude within 1 dB, phase within 180 +/- 10 degrees), the noise figure with M2's and M3's gate resistance, the stretch rows, and a planted fault. The benches in `benches/balanced/` carry the same parasitics as the single-ended ones. Each mixer gate is an nfet_01v8 of 40/0.15 um biased at 200 uA from a 1:8 mirror through 10 kohm into the centre tap, with its drain through 200 ohm to the mixer's own supply. Stability is measured at a differential port made by an ideal 1:1 transformer across the gates, a measuring instrument returned to the on-chip vss, with the mixer removed. The model bench writes a parameter set for this output from the same kind of runs (`doc/model.md`).

Every figure below comes from the whole sign-off run of the balanced configuration in CI (`signoff run signoff/selkie_lna_bal.toml`), at the five corners, on the extracted core with its coils, the balun and the mixer pair:

| Figure | Specification or own limit | Worst (corner) | Range over corners | Source |
|---|---|---|---|---|
| Gain at 2.14 GHz, mixer gates differentially over half the EMF | at least 12 dB | 18.37 dB (ss_hot) | 18.37 to 20.01 dB | extracted |
| Noise figure at 2.14 GHz | at most 4.0 dB | 3.47 dB (ss_hot) | 2.03 to 3.47 dB | extracted |
| Noise figure with M2's and M3's gate resistance | at most 4.0 dB | 3.51 dB (ss_hot) | 2.06 to 3.51 dB | extracted |
| S11 at 2.14 GHz | at most -8 dB | -9.99 dB (ff_hot) | -10.63 to -9.99 dB | extracted |
| Input P1dB at 1.95 GHz | at least -20 dBm | -14.82 dBm (ff_cold) | -14.82 to -11.59 dBm | extracted |
| Gain expansion below P1dB | at most 0.5 dB | 0 dB | 0 dB | extracted |
| Enabled supply current at 1.8 V, sequencer included | at most 7.5 mA | 5.90 mA (tt) | | extracted core, sequencer from the kit's cell netlists |
| Least Rollett K, 0.1 to 10 GHz, differential port, mixer removed | above 1 | 99.4 (ff_cold) | 99.4 to 156.6 | extracted |
| Least B1, 0.1 to 10 GHz | above 0 | 0.178 (ff_cold) | 0.178 | extracted |
| out_p over out_n at 1.95 GHz (own row) | within 1 dB | -0.42 dB (ss_hot) | -0.42 to -0.18 dB | extracted |
| out_p over out_n at 2.14 GHz (own row) | within 1 dB | -0.23 dB (ss_hot) | -0.23 to -0.02 dB | extracted |
| Phase of out_p against out_n at 1.95 GHz (own row) | 180 +/- 10 degrees | 178.0 deg (ff_hot) | 178.0 to 178.4 deg | extracted |
| Phase of out_p against out_n at 2.14 GHz (own row) | 180 +/- 10 degrees | 177.5 deg (ff_hot) | 177.5 to 177.9 deg | extracted |
| Model P1dB less the transistors' steps | within 1.0 dB | +0.29 dB (ff_cold) | +0.12 to +0.29 dB | model against extracted |

Both stretch rows are met: P1dB is at least -14.82 dBm and the noise figure at tt is 2.84 dB. The balanced gain is 1.2 to 1.8 dB below the single-ended one at the same corner, the balun's loss less its step-up. Its S11 is up to 1 dB worse than the single-ended one at ff_hot, because the output's load current reaches the input through the shared vdd bond (design note "Input match with the balanced output"). The balun's primary is 7 nH rather than L2's 8.5 nH so that stage 2 does not compress first at ff_cold (design note "Balun primary and the balanced P1dB"), and the centre-tap bypass was sized for the balance (design note "Balance of the output balun and its centre-tap bypass"). The datasheet's section "Balanced output" has the balance against frequency.

`make crossings-bal` ran the balanced output's ac, stability, supply, compress and gate-noise benches at the five corners and the six crossings, which reach both ends of the temperature range (`doc/crossings-bal.md`). Every row holds there: the gain spans 17.62 to 20.73 dB, the noise figure with the gate resistance is at most 3.51 dB, S11 at most -9.22 dB (ff, high resistance and capacitance, 1.9 V, 70 C), P1dB at least -14.82 dBm, K at least 92.6 and B1 at least 0.178, and the gates lie within 0.46 dB and 176.4 to 179.3 degrees of each other.

## Layout

`layout/lna_core.tcl` draws the core in Magic from the kit's device generators, and `layout/lna_mirror.tcl` draws the bias mirrors as a subcell that it places. Both are hand-written, and every wire is placed by coordinates. `make layout` writes `build/layout/lna_core.gds`, and `make layout-png` redraws `doc/lna_core_layout.png` with `layout/layout_png.py`. From the same GDS, `make layout` also writes the LEF abstract `build/layout/lna_core.lef` (`layout/lef_core.tcl`), in which every port is a pin over all of its net's metal and every other piece of metal, the MIM capacitors' plate metal and the replica's met1 resistor included, is an obstruction. The build stops if a port of the schematic is missing from it, and the sign-off's `lef` item checks it against the layout.

![lna_core layout](doc/lna_core_layout.png)

M1 and M2 sit in the middle, one row of 96 fingers of 5 um each with a dummy at both ends, M2 above M1 and x1 between them, inside a p+ ring. The M1 replica pair is split into a column on each side in the same rows and finger width (M1r 12 and 13 fingers, M2r 12 and 12), with dummies at every array end. Every gate of M1, M2 and their replicas is contacted at both ends, through a poly bar level with the generator's heads that carries two licons a gate and joins the gate ring on li and met1, which gives M1 and M2 1.98 ohm each. M1's source runs on a 10 um met2 strap straight down to the `src` port. The replica's source resistor is a met1 serpentine under the resistor marker below the rows (88.55 squares), fed from both replica halves over a 3 um met1 bus. M3 is one row of 36 gates above, with the four M3r fingers at its centre, inside an n-well ring, and its gates are contacted at both ends in the same way, with the bars split around M3r (5.24 ohm). In the bias cell at the lower left, the law cell's NMOS units (32 of 10/2 um in two rows, the lower row the upper turned about the array's centre, so that the Widlar leg and M3's leg have their centroid at the centre with the diode and the subtraction unit beside it) and the PMOS mirror (14 units of four fingers at 1 um) are common-centroid arrays with dummies at both ends, and the 2:3 subtraction pair and the law's 4 um resistor sit beside them. The PMOS cascodes (0.7 um, in the same D B B B A B B B D order as the mirror) have a well of their own to its left, and the follower, its bias device and the bypass MIM across it sit between the bias cell and the signal spine. M2r's drain plates join on vdr over the stage 1 block, apart from the M1r gate rings on vb1. The coupling and bypass MIMs lie around the amplifier with their bottom plates on the driven side, and the enable switches sit beside the nodes they clamp. The supply decoupling at the right is a 3 by 4 array of met4 MIM units behind the damping resistor, stacked over met3 units straight across vdd and vss.

The benches simulate the project's own extraction (`make extract`): Magic's flat netlist of the GDS with every capacitor it finds, with the parallel fingers of each device merged back into one device by `layout/merge_fingers.py`. The sign-off command checks that it matches the schematic and holds at least half of its own extraction's capacitance. The merge is needed for the run time, because the per-finger extraction has 542 devices against 50 (410 before the bias law), and a compress run at typical took 141 s on it against 15 s on the merged netlist. Merging also gives each device the mismatch draw of its whole area, as in the schematic.

## Running it

The main job at the typical corner, which prints every figure of every bench (not a sign-off). It took 3 min 29 s on six cores of this machine, with another run on the other two, once the build was made (9.7 CPU minutes):

    make tt

The tests (the build with the layout and its extraction, the Icarus smoke bench of the sequencer, and the Python tests):

    make test

The whole sign-off, as CI runs it:

    make signoff

The datasheet and its plots, from the last `make signoff` run:

    make datasheet

Runs outside CI, whose results are committed: `make crossings` (`doc/crossings.md`), `make crossings-bal` for the balanced output (`doc/crossings-bal.md`), `make mismatch-300` (`doc/mismatch-300.md`), `make model-sweeps` (`doc/model-sweeps.md`), `make ground-bond` (`doc/ground-bond.md`), `make bias-error` and `make noise-shares` (their figures are in this README and the design notes), and `make flow` (the OpenROAD flow alone, into build/flow).

## CI

`.ci/run` builds everything from source, runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`. A whole `.ci/run` on a clean clone with a read-only copy of shared/ beside it, CI=true, an empty HOME and a PATH of system directories only took 527 s on all eight cores (31.8 CPU minutes), and ended SIGNOFF PASS for `lna_core` (with its LEF), `selkie_lna` and `selkie_lna_bal`, with all five planted faults caught. On the commit that added the balanced output, its configuration added 13.5 CPU minutes to the 28.1 of the run before it, its own sign-off run took 11.3 CPU minutes when run alone (145 s of its benches in that CI run), and the whole run pinned to two cores (`taskset -c 0,1`) took 1652 s (46.7 CPU minutes) with the same verdicts, inside the specification's 30-minute aim by 2.5 minutes. Each of these runs is inside the 60 CPU-minute budget that the design review sets (DR-26). A wake run takes 76 to 79 CPU s since its record was cut to 500 ns (design note "Wake bench cost").

## Tools

The project needs these on the machine: the `signoff` command, which is the project's sign-off, ngspice, Magic, Yosys with `read_slang`, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, pytest and matplotlib, GNU make and patch, and the SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd). The layout picture and the datasheet's area use KLayout's Python module (`$PYTHON_EXE`). `.ci/run` installs the Debian packages, puts the PyPI ones in a venv under `build/`, and checks that the rest is there. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`, and a run that ends `SIGNOFF FAIL` has failures that are not.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: `lna_stage1`, `lna_stage2`, `lna_law`, `lna_bias`, `lna_enable`, `lna_decap`, `lna_core`, `lna_coil`, `lna_rf`, `lna_logic_supply`, `selkie_lna`, and for the balanced output `lna_balun`, `lna_rf_bal` and `selkie_lna_bal` |
| `layout/` | The Magic scripts of the core and its bias mirror cell, the extraction and its finger merge, the LEF writer and the layout picture |
| `rtl/` | `lna_wake.sv`, the wake-up sequencer |
| `synth/` | Yosys synthesis of the sequencer and the generator of its gate-level SPICE netlist |
| `model/` | `selkie_lna.sv`, the real-number model |
| `benches/` | One folder a bench, each with its decks, its SystemVerilog bench and its driver, and the parts that several decks include (table below) |
| `measure/` | The measurement library: compression, wake-up, noise-figure and blocker extraction that the benches run after ngspice, the model's parameter writer, and the runs that the command benches share |
| `report/` | The datasheet generator and its template, the sweep and log tables, and the model sweeps |
| `signoff/` | The three sign-off configurations, the locked limits, the balanced output's own limits and the pending list |
| `sweeps/` | The range crossings shared by both outputs, the configurations that run them with the schematic-only noise shares, and the transistor blocker runs |
| `mk/` | Make fragments for the sequencer, the layout, the flow, the datasheet and the sweeps |
| `tests/` | Python tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | The datasheet and its plots, the model's description, the design review table, the crossings, mismatch and model sweep records, the layout picture and short notes on design failures |

The benches' own folders:

| Folder | Bench |
|---|---|
| `benches/common/` | The mixer loads of both outputs, the supplies with their bonds and the reference source, and the enable held on, which several decks include |
| `benches/ac/` | Gain, noise figure and S11 at 2.14 GHz |
| `benches/compress/` | Input P1dB from six power steps at 1.95 GHz |
| `benches/stability/` | Rollett K and B1 from 0.1 to 10 GHz |
| `benches/supply/` | Enabled supply current and standby current of the whole IP, clock running |
| `benches/mismatch/` | M1's bias current against the reference, and against a copy of the law generator on the core's own reference current |
| `benches/wake/` | The whole circuit woken by its sequencer |
| `benches/model/` | The model's transistor runs (AC and noise, ramp, wake-up), its drive bench and the driver that compares the model with the steps |
| `benches/logic/` | The sequencer's bench around the model, the Icarus reset test and its script, and the driver that runs both |
| `benches/flow/` | The OpenROAD flow configuration and constraints of `lna_wake`, its per-corner slack report, the flow script and its report reader |
| `benches/blocker/` | The transistor run of the blocker case |
| `benches/noise_shares/` | The schematic-only noise shares of Rd1, L1's loss and M3 |
| `benches/gate_noise/` | The driver that adds M2's and M3's gate resistance to a noise run of the ac deck, on the extracted core or the schematic |
| `benches/law/` | The bias-law cell alone, against the ideal T/R law, run by `sweeps/crossings.toml` |
| `benches/replica/` | The replica chain on the schematic, stage by stage, with its loop step, run by `sweeps/crossings.toml` |
| `benches/sequencer/` | The sequencer's Icarus smoke bench (`make test-rtl`) |
| `benches/balanced/` | The balanced output's ac (with the balance), compress, supply, stability and model decks, and the drivers of its model and gate-noise runs |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | One supply for the RF path, bias, enable network and sequencer |
| rf_in | in | DC 0 V | Pad after the off-chip gate coil (8.5 nH, Q 50, in the benches) |
| rf_out | out | AC-coupled | Mixer transconductor gate, biased by the mixer |
| iref | in | 50 uA into the pin | Reference current, from a source whose compliance ends at vdd (a PMOS mirror output in the benches). The IP opens the path in power-down |
| clk | in | 26 MHz, 1.8 V | Ends the precharge, so it must run whenever `en` is high. The sequencer gates it off inside while `en` is low |
| en, rst_n | in | 1.8 V | Enable (asynchronous) and sequencer reset. Hold `rst_n` low until vdd is within 1.7 to 1.9 V. `rdy` is valid only after a reset or a low `en` |
| rdy | out | 1.8 V | Gain settled, 6 to 7 clock cycles after `en` (READY_CYCLES + 2 to + 3) |

The balanced version `selkie_lna_bal` has out_p, out_n and ct in place of rf_out:

| Port | Direction | Level | Use |
|---|---|---|---|
| out_p, out_n | out | DC at the centre tap | The two transconductor gates of a double-balanced mixer |
| ct | in | the mixer's gate bias | Centre tap of the balun's secondary, bypassed on chip by 1.25 pF |

## Tests

`make test` runs the extraction tests (tanh-compressed tones of known P1dB, unequal step gains in both orders for the expansion's greatest-rise pick, truncated and garbled waveform files, a record that never compresses, synthetic wake-ups of known wake time and `rdy` edge at two time constants, a gain step that tells the 100 ns settled window from a longer one, one whose `rdy` never rises, a record too short for it, and the model's wake tables read by the same rule), the noise-figure calculation on a matched 6 dB pad at 70, 27 and -20 C, the finger merge on a small extraction of known areas and on broken ones, a metal resistor split at its body node and one whose body the `.ext` does not name, a plate with no DC path to a port, the gate-resistance insertion on an extraction with a dummy across its port and with two or no devices there, the gain span of the crossings table, the sequencer's Icarus smoke bench, its gate netlist in ngspice, its standby current with `en` low and the clock running (`make wake-standby`), and the netlist generator against broken inputs. The balanced output's records are read as v(out_p) less v(out_n): a balanced compression record must give the P1dB and gain of the same single-ended one, out_p alone (3.7 dB low) must not pass for the pair, and a record with one gate, with both outputs or with none fails. Both RF cells must be written without their core for the command benches. The model's tests build it in Verilator and drive it: tanh compression curves of known P1dB (at -18 and -12.5 dBm) must come back within 0.05 dB through the model and the P1dB pick, gain and phase at both carriers and the noise figure must read back from the parameter file, the wake-up tables must gate the gain, and truncated, garbled or missing parameter files must stop the model with a message naming the file and the item. The parameter writer is tested on a synthetic ramp of known compression with its phase crossing 180 degrees, on truncated and garbled waveforms and on bad values. The datasheet copies each row's worst value, its corner and its status from signoff's own table, and keeps a worst-corner pick of its own only for figures that signoff does not judge (the power-down current at 70 C and the model's differences). Its balanced section copies the balanced run's rows and draws the balance from every corner's sweep, and fails on a missing or garbled sweep or a run without its report. Its tests give that pick unequal values in both orders, and missing or garbled figures, and check that a row of signoff's table is copied as printed and that one without its corner fails. The table of figures that `make bias-error` and `make ground-bond` read from the ngspice logs is tested on logs with a figure missing, repeated or garbled, and on a missing run. The flow's report reading picks the worst slack over the slow and fast corners with either corner worse, and fails on a missing corner, a garbled slack, a slack that disagrees with the flow's own worst, and a violation count that the route's DRC report does not list. The blocker reading is tested on synthetic two-tone records through a memoryless cubic, whose wanted gain it must give within 0.002 dB, and fails on a record with no blocker. The model sweeps' intercept fit must give the closed-form IIP3 of a cubic within 0.01 dB, and the AM-AM ripple that their record quotes is tested on a table of known ripple.

The compression reading is tested on tanh curves with P1dB from -22 to -6 dBm in 0.1 dB steps, each read within 0.1 dB, and on a record of only two steps, where a line in mW stands in for the parabola. No case is a listed miss.

Five faults are planted, each a patch that the sign-off run applies to a copy (rebuilding the layout and the extraction there where the patch touches them):

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/mirror_length.patch` | The M3-replica leg of the NMOS mirror drawn at 0.5 um in the schematic and the layout | The supply-current row (9.28 mA at typical) |
| `tests/faults/l1_decade.patch` | L1 entered as 0.8 nH in `lna_rf`, which moves the gain that the model takes from the AC run | The gain row (0.34 to 4.05 dB) |
| `tests/faults/logic_sync_stage.patch` | The sequencer's counter started from the first synchronizer flop | The logic bench (28 failed checks) |
| `tests/faults/balun_half_reversed.patch` | The balun's second secondary half written from its end to the centre tap, as the first, which winds it against the first half (balanced configuration) | The phase balance row at 2.14 GHz (3.7 to 3.9 degrees at the five corners, with the gain near -10 dB) |
| `tests/faults/layout_replica_via.patch` | The via that drops the vb1 strap onto the gate ring of the left M1r half left off, so 12 replica fingers float | LVS of `lna_core`, on the faulted layout (the extraction's own DC-path check would stop at the floating gates first) |
