Design review
=============

The architecture was reviewed once before design work, by reviewers who had no part in the plan and worked from the requirements and the plan alone. Each finding below was fixed in the plan before any circuit was written. The last column names the test or run that covers it, and says where that run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - The mismatch budget used the bare nfet_01v8 threshold coefficient, without the kit's factor of 1.42 at L = 0.15 um and without the PMOS mirror stage. A 1:8 replica of 9 um^2 gives 10.9 to 12% at three sigma against the 10% limit.
     - Replica at 1:4 and at least 18 um^2 (drawn 125/0.15 um, 18.75 um^2). NMOS mirror units of 20 um^2, PMOS units of 40 um^2.
     - ``mismatch`` bench, 30 fixed-seed samples at typical in every sign-off run. ``make mismatch-300`` on the extracted core: three sigma -7.50% and +4.43% with the bias law.
   * - DR-2
     - serious
     - The DC drop on the series resistance of Ls (2.7 ohm under 2.4 mA) lowers M1's current by 10%, and the reference source's 1 Mohm shunt loses 2.5 to 7% of iref.
     - A replica source resistor of four times the Ls resistance. Nominal is 48 times the current measured into the iref pin.
     - ``make bias-error`` at typical: -1.53% on the extracted core against 48 times the reference, since the bias law delivers 98.9 uA there (README). Ls later went to 1.1 nH and then 0.85 nH, and the replica source resistor, now met1 (R-6), followed it.
   * - DR-3
     - serious
     - With +8 dB in stage 1, the stage-1 load and M3 add 0.35 to 0.43 and about 0.3 to F, giving 4.1 to 4.6 dB at ss_hot.
     - Gain moved into stage 1, budget kept in F.
     - ``make noise-shares`` prints ``f_rd1``, ``f_l1`` and ``f_m3`` from the schematic. At ss_hot they read 0.12, 0.04 and 0.20. The ``ac`` bench gives the noise figure on the extracted core at every corner, 3.32 dB at ss_hot.
   * - DR-4
     - serious
     - ngspice puts a resistor's noise at its instance ``temp`` plus tnom in Celsius, so a true 4.00 dB reads 3.77 or 4.16 dB.
     - Noiseless port resistor and F = 1 + S_out / (4 k 290 K 50 ohm abs(H)^2).
     - ``tests/test_noise_pad.py``: the same calculation on a matched 6 dB pad reads 6.56, 6.11 and 5.57 dB at 70, 27 and -20 C.
   * - DR-5
     - serious
     - The mixer load on vdd counted its own 1 to 2 mA in the supply current.
     - Mixer load on its own supply ``vdd_mix``. M3's replica ratio set at M3's real Vsd.
     - ``supply`` bench at typical (enabled) and at every corner for the power-down current.
   * - DR-6
     - minor
     - The model's AM-AM curve taken at 2.14 GHz and judged at 1.95 GHz.
     - AM-AM from a slow ramp at 1.95 GHz, apart from the six compared steps.
     - ``model`` bench at every corner: the ramp at 1.95 GHz gives the AM-AM table, and its own P1dB lies within 0.02 dB of the model's (ss_hot -12.95 against -12.96 dBm, ff_cold -14.98 against -15.00 dBm).
   * - DR-7
     - minor
     - The CI time estimate left out the faults, the analog configuration and the build.
     - Faults aimed only at short benches. The wake bench shortened to 1.8 us.
     - The whole CI run timed on 8 and on 2 cores, in the README (DR-26).
   * - DR-8
     - minor
     - With a late or stopped clock ``pre`` stays asserted and ``rdy`` never rises. The wake bench put ``en`` on the clock grid, and nothing checked the gain at ``rdy``.
     - ``clk`` must run while ``en`` is high. The wake bench puts ``en`` 1 ns after a rising edge and prints the gain error at ``rdy``.
     - ``wake`` bench at every corner (``rdy_gain_error_db``), with ``en`` 1 ns after a rising ``clk`` edge. The ``logic`` bench's late-clock case (clock starting 1 us after ``en``) checks ``pre``, ``rdy`` and the model's gain at ``rdy``.
   * - DR-9
     - minor
     - Enable inputs tied on could leave the precharge switches closed across Rb1.
     - RF benches hold ``bias_en`` high and ``pre`` low through 1 kohm.
     - ``ac`` bench at every corner.

Changes after the review
------------------------

The first circuit changed the plan in four places. The NMOS and PMOS mirrors are not cascoded, because the cascoded PMOS mirror did not fit in 1.7 V (design note "Cascoded bias mirrors did not fit in 1.7 V"). The only cascoded mirror left is the replica pair, M1r with M2r on vcas, which mirrors into M1 with M2. The M1 replica is drawn at 1:3.84 (design note "M1 ran 4% above its replica ratio"). M3 and its replica use L = 0.25 um (design note "Stage-2 current followed the supply"). The stage-1 load is 90 ohm and L2 is 8.5 nH (design notes "Stage 2 noise with a 50 ohm stage-1 load" and "Compression beyond the last power step").

These changes had a second review of the same kind, by a reviewer who had no part in them and worked from the requirements and the changed plan alone. It found no serious fault. Its minor findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-10
     - minor
     - The plain mirrors' systematic error is under 1.5% only at typical. At ss, -20 C and 1.7 V the chain reads -3.7%, mostly from the NMOS output whose Vds is 0.44 V against the reference diode's 0.83 V.
     - None now. The mismatch row is held at typical, where the whole chain reads -0.56% without mismatch. A level shift on the reference diode is the remedy if the corner spread must shrink.
     - ``signoff sim signoff/selkie_lna.toml mismatch --samples 0``, run by hand at every corner: -0.56% at typical, -3.3% at ss_cold, -1.4% at ss_hot, +6.9% at ff_hot, +4.1% at ff_cold.
   * - DR-11
     - minor
     - The 1:3.84 replica ratio corrects the DIBL error only at typical. M1 runs from 0.95 (ss, -20 C, 1.7 V) to 1.08 (ff, 70 C, 1.9 V) of nominal.
     - None. Gain, noise and compression are simulated at every corner with the real bias, and all rows hold.
     - ``ac``, ``compress`` and ``supply`` benches at every corner.
   * - DR-12
     - minor
     - The plan's supply budget (6.2 mA, M3 at 2.8 mA) no longer matches the circuit.
     - The README gives the simulated figure, 5.71 mA at typical.
     - ``supply`` bench at typical.
   * - DR-13
     - minor
     - With L2 at 9 nH the worst input P1dB, -16.3 dBm at ss_cold, missed the -16 dBm stretch row.
     - L2 is 8.5 nH. The worst P1dB is now -15.2 dBm.
     - ``compress`` bench at every corner.

Values changed on the extracted core
------------------------------------

The drawn core changed three values of the circuit, each in a design note. Ls went from 0.8 to 1.1 nH and the off-chip Lg from 10.2 to 9.0 nH, because the gate wiring lowered the real part of the input impedance ("Input match lost on the extracted core"). The replica source resistor followed Ls. Rd1 went from 90 to about 105 ohm to win back the noise figure that the larger Ls cost. The compression steps moved to -40, -20, -16, -12, -8 and -4 dBm ("Compression beyond a -7 dBm top step"). These change values, not the blocks or how they connect, and they had no review of their own.

Layout, model and logic plan
----------------------------

The plan for the drawn core, the model and the logic had a review of the same kind, by one reviewer who had no part in it and worked from the requirements, the changed plan, the first circuit's netlists and benches and the sign-off command's help. It found five serious and three minor faults. The layout rows are closed here, and the model and logic rows stay open until those parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-14
     - serious
     - Once the core is extracted, the ``ac`` bench's noise-share vectors name devices that no longer exist, ngspice prints "no such vector" and every ``ac`` figure is void at every corner.
     - The ``ac`` deck names no device inside the core. The shares of Rd1, L1's loss and M3 moved to ``benches/noise_shares/noise_shares.sp``, run on the schematic only by ``make noise-shares``.
     - ``ac`` bench on the extracted core at every corner in the sign-off run.
   * - DR-15
     - serious
     - The circuit fault patched the schematic alone. With the core drawn, the simulated netlist comes from the layout, so the fault would not move the supply current.
     - The fault's patch changes the schematic and the layout script alike, and its build remakes the layout.
     - ``faults`` check of the sign-off run, on the extracted core.
   * - DR-16
     - serious
     - Magic lists a MIM's top plate first, so coupling caps written bottom plate first fail LVS.
     - The schematic lists Cin (g1, rf_in), Cc (g2, d1) and Cout (rf_out, d2), top plate first, with the bottom plate on the driven side.
     - LVS of ``lna_core``.
   * - DR-17
     - serious
     - Magic extracts one device per finger, about 335 MOS devices against 31, which could push a whole run past the CPU budget.
     - Time one compress run on the sign-off command's own extraction first, and sign off on a finger-merged extraction of the same layout only if the budget breaks.
     - A compress run at typical took 141 s on the per-finger extraction (410 devices) and 15 s on the merged one (50 devices). The sign-off runs on the merged extraction. The CPU minutes of the whole run are in the README (DR-26).
   * - DR-18
     - serious
     - The logic bench would check the model's gain at ``rdy`` with no wake-up parameters, because benches share no results.
     - The logic bench takes its wake-up parameters from its own short ``lna_rf`` transient at typical.
     - ``logic`` bench: it runs the AC, ramp and wake-up decks on the extracted core at typical and writes its own parameter file before the Verilator run. Its failures are the ``logic_bench`` row of the sign-off run.
   * - DR-19
     - minor
     - The drawn core's configuration had no locked limits file of its name.
     - ``lna_core.limits.toml`` is locked and included by ``signoff/lna_core.toml``.
     - Lock check of the sign-off run.
   * - DR-20
     - minor
     - An end dummy with its gate on vss and one diffusion on src is no shorted dummy, so LVS counts an extra device.
     - Every dummy has its gate, source and drain on one net.
     - LVS of ``lna_core``.
   * - DR-21
     - minor
     - A 36 dB ramp in 400 ns is about as fast as the gate feed's 41 ns time constant, so agreement with the 40 ns steps does not prove a quasi-static curve.
     - No such claim is made. The datasheet, the README and the model's description say what the comparison shows, and that the curve must not be used for envelopes slower than the ramp.
     - ``model`` bench at every corner, and the datasheet's section on its limits.

Review of the first circuit
---------------------------

These repairs came from a review of the first circuit's netlists, its whole sign-off run on a clean clone and its waveforms.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-1
     - serious
     - The top compression step (-10 dBm) was 1.7 dB above ff_hot's P1dB, so a corner that compresses later had no figure, and 4 dB steps read a tanh curve low where the limits fall.
     - Steps at -40, -20, -16, -12, -8 and -4 dBm. The limits are steps themselves, so the reading there is exact. The top step is -4 dBm because the passives-against-transistors crossing (ss, low resistance and capacitance, 70 C) had lost only 0.8 dB at -7 dBm on the schematic.
     - ``compress`` bench at every corner and at the crossings. The reading between steps was later fitted in mW (R-12).
   * - R-2
     - serious
     - The wake bench took 944 to 960 s a corner, 79 of the run's 82 CPU minutes.
     - Reset and ``en`` move to the first clock periods, the record ends 800 ns after ``en``, and KLU solves the matrix. The sequencer's transistors are 92% of the cost of a time point. At typical the bench went from 340 to 133 CPU s, and its settled gain lies 0.0085 dB from a 10 ps run (design note "Wake bench cost").
     - The wake bench's time in the README, and the whole CI run timed on 2 cores.
   * - R-3
     - minor
     - In power-down the reference's 50 uA keeps flowing into its clamp, 300 times what vdd draws at ff_hot, and the power-down figure hid it.
     - The ``supply`` bench prints ``iref_pd_ua`` beside ``idd_pd_ua``. The reference path is now opened in power-down (R-9).
     - ``supply`` bench at every corner, the ``standby`` row (R-9).
   * - R-4
     - minor
     - ``make tt`` took 12 min 13 s, nearly all of it the wake bench, and the README did not say so.
     - Its wall time is recorded beside the command.
     - README: 7 min 4 s with the build made, on the circuit with the parasitics in.

Review of the model and logic plan
----------------------------------

The plan for the real-number model, its bench, the logic bench and the model sweeps (``doc/model.md``) was reviewed before it was built, by a reviewer who had no part in it and worked from the specification and the plan alone. The findings and what was done with each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M-1
     - serious
     - The wake-up record ended 265 ns after ``pre`` fell, while ``rdy`` rises 385 ns after it, so the logic bench's gain check at ``rdy`` read the table's held last value against itself and could not fail.
     - The tables are taken over the AC gain H214, not over the end of their own record, and the record runs past the latest ``rdy``. The model bench prints the transistors' gain error where ``rdy`` rises, READY_CYCLES - PRE_CYCLES clock periods after ``pre`` falls.
     - ``model`` bench (``rdy_gain_error_db``) and the ``logic`` bench's gain checks at every wake-up.
   * - M-2
     - serious
     - The 3 CPU minute budget of the model and logic benches was not shown on the extraction, and the logic bench's ramp serves a -40 dBm tone that never reaches the table's second point.
     - The budgets were measured: the model bench took 78 CPU s a corner on average (6.5 CPU minutes for five corners) and the logic bench 67 s. The ramp stays in the logic bench so that its parameter file is complete, at about 25 CPU s. With the parasitics in, the model bench takes 131 CPU s and the logic bench 114 s at typical.
     - The times in the README.
   * - M-3
     - serious
     - A two-tone intercept at 2.14 GHz would use an AM-AM curve measured at 1.95 GHz, where the stage-2 gate swing differs.
     - The intercept is taken from tones at 1.95 and 1.931 GHz.
     - ``make model-sweeps`` (``doc/model-sweeps.md``).
   * - M-4
     - minor
     - The steps are 4 dB apart, so their linear interpolation reads a curved compression law low, and a perfect model would already show that error against a 0.25 dB sweep.
     - Not taken as proposed. The row keeps the planned figure, the model's 0.25 dB sweep against the steps, which is the harder one. The model picked at the six step levels is printed beside it (``model_steps_p1db_dbm``).
     - ``model`` bench: the row reads +0.05 to +0.39 dB since the steps are read in mW (R-12), and the model at the six levels reads 0.05 to 0.14 dB above the steps.
   * - M-5
     - minor
     - The sequencer's shortest precharge (308 ns, ``en`` just before a clock edge) was simulated nowhere.
     - ``pre`` falls PRE_CYCLES + 2 clock periods after ``bias_en`` in the model and logic benches' transient (153.8 ns since PRE_CYCLES is 2). Longer precharges hold the precharge table's last value.
     - ``model`` and ``logic`` benches.
   * - M-6
     - minor
     - A held blocker is slower than the ramp, and the desensitization of a weak tone follows the slope of the AM-AM table, whose point-to-point ripple is of the same size as the effect at -27 dBm.
     - The transistor blocker runs hold the blocker 300 ns before a 100 ns fit, and a second comparison point at -13 dBm, near P1dB, was added. The table is not smoothed, and the record says that its column steps unevenly.
     - ``make model-sweeps``: at typical 0.11 against 0.16 dB at -27 dBm, 2.02 against 2.36 dB at -13 dBm (transistors against model).
   * - M-7
     - minor
     - A 10 ns ``en`` pulse that misses every clock edge cannot show a synchronizer that clears only on ``rst_n``.
     - Two pulses, one across a rising edge and one between edges, each followed by a full wake-up whose timing is checked.
     - ``logic`` bench.
   * - M-8
     - minor
     - Phase stored in degrees and interpolated linearly would jump by 360 degrees where the absolute phase wraps.
     - The writer unwraps the phase and stores it from the first point.
     - ``tests/test_model.py``: a synthetic ramp whose phase crosses 180 degrees.
   * - M-9
     - minor
     - Only P1dB is a row, so a swap of H195 and H214, a wrong filter tap or a noise scaled by 2 would pass every gated figure.
     - The model bench fails when the model's gain at either carrier is more than 0.05 dB (phase 0.5 degrees) or its NF more than 0.1 dB from its parameter file. The model's description says that the row covers the AM-AM path alone.
     - ``model`` bench at every corner, and ``tests/test_model.py`` with unequal carrier gains.

Review of the drawn core and the parasitics plan
------------------------------------------------

These repairs came from a review of the drawn core, the model and the logic on a clean clone, and from the review of the plan for the parasitics, standby and wake that followed it. Each row names the run that covers it. The figures are from the extracted core unless a row says otherwise. With the parasitics in, three values of the circuit changed to win back the noise margin: Ls went to 0.85 nH, Rd1 to about 125 ohm and the off-chip Lg to 8.5 nH (design note "Noise margin with the parasitics in"). The blocks added are the decoupling ``lna_decap`` and the sequencer's supply filter ``lna_logic_supply``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-5
     - serious
     - M1's gate resistance was in no figure, because the kit's FET models have ``rgatemod = 0`` and the extraction is capacitance only. Its 96 gates were contacted at one end, about 7.2 ohm in series with g1, which took the noise figure at ff_hot from 3.61 to about 4.09 dB.
     - Every gate of M1, M2, their replicas and M3 contacted at both ends through poly bars with two licons a gate. M1's 1.98 ohm is a kit poly resistor in series with ``rf_in`` in ``lna_rf``, in every RF bench. M2's (1.98 ohm) and M3's (5.24 ohm) are drawn into a copy of the run's own netlist by the ``gate_noise`` bench, on the extracted core since the bias law.
     - ``ac`` bench at every corner: 3.36 dB worst (ff_hot). ``make crossings``: 3.92 dB worst (ss_rclow_hot). ``make noise-shares``: M2's and M3's gate resistance add 0.030 to 0.037 dB.
   * - R-6
     - serious
     - ``res_generic_po``'s model has no contact heads, and the replica source resistor's 21 licons an end would have run M1 about 12% hot in silicon.
     - The replica source resistor is met1 (``res_generic_m1``, 88.55 squares), which has no heads. The kit's ``res_high_po`` model holds its own. The decoupling's damping resistor keeps its heads outside the model, and K stays above 70 from 4 to 16 ohm of damping. The datasheet states the 2.86 ohm of Ls DC resistance that the bias assumes.
     - ``mismatch`` bench with no mismatch at tt: -0.55% with the poly resistor and -0.55% with the metal one at Ls 1.1 nH (design note "Stage 1 gate resistance, replica resistor and the stacked cascode"), -0.60% now. ``make bias-error``: +5.6% and -10.4% against the law generator's output with half and twice the Ls resistance.
   * - R-7
     - minor
     - The replica cascode does not hold M1r's drain at M1's, so M1 ran +6.3% at ff_hot and -2.8% at ss_cold without mismatch.
     - M2r's drain moved off vb1 onto its own node vdr, shifted down to vb1 by a low-threshold follower on its own 10 uA from vdd, and the PMOS mirror cascoded (0.7 um cascodes with their gates on vp) so that xmp1 sees xmp0's drain voltage. The ratio is re-centred in xmp1's finger width (design notes "Replica cascode bias" and "Cascode length and the wake at ss_cold"). The error is now judged against the law generator's own output times the designed 24.
     - ``mismatch`` bench with no mismatch at the five corners in every sign-off run: the ``bias_systematic`` row, within 3%. ``make bias-error``: -2.55% (ff_cold) to +2.50% (ff_hot) at the locked corners, -6.63% (ss, low resistance, -20 C) to +7.28% (ff, high resistance, 70 C) at the crossings, which the 3% does not bind.
   * - R-8
     - serious
     - No decoupling across vdd and vss, and every bench had an ideal supply and ground.
     - Bond wires of 1 nH on vdd and 0.3 nH on vss in every bench. The core holds 21.8 pF of MIM across vdd and vss and 21.8 pF behind 8 ohm. The sequencer has its own supply node behind 19 ohm and 10.4 pF, because its clock edges moved the gain through the shared vdd (design note "Clock edges on the shared supply").
     - ``stability`` bench at every corner: least K 63.1 (ff_cold), least B1 0.0126. ``make crossings``: least K 47.0. ``make ground-bond``: K above 1 at every locked corner up to 0.7 nH on vss, below 1 at ff_cold with 1.0 nH (datasheet).
   * - R-10
     - minor
     - The mixer load's gate sat at an ideal 0.65 V, so its device carried 24 uA at ss_cold and 443 uA at ff_hot.
     - The transconductor is biased from a 1:8 mirror fed by 25 uA, so it carries about 200 uA at every corner.
     - ``ac`` and ``compress`` benches at every corner.
   * - R-12
     - serious
     - The steps' P1dB was interpolated linearly in dB against dBm, which read a tanh curve low between steps (the size is in the README) and left the model row 0.04 dB from its limit.
     - The compression is fitted against input power in mW by a parabola through three steps.
     - The extraction's tests: tanh curves with P1dB from -22 to -6 dBm in 0.1 dB steps, each read within 0.1 dB. ``model`` bench: the model row reads +0.05 to +0.39 dB.
   * - DR-24
     - serious
     - At ff_cold the bonds took K from 84 to 0.40, and a plain 20 pF decoupling capacitor to -49, through its resonance with the bonds. The run returned port 2 to board ground.
     - Ls on its own ground bond, absorbed into its 0.85 nH. The mixer load and the stability bench's port 2 return to the on-chip vss. Damped decoupling as in R-8.
     - ``stability``, ``ac`` and ``compress`` benches with the bonds at every corner, and ``make crossings``. For the balanced output, the same three benches of ``signoff/selkie_lna_bal.toml`` at every corner in every sign-off run, with the mixer pair on the on-chip vss and the stability bench's differential port made by an ideal 1:1 transformer whose return is the on-chip vss, and ``make crossings-bal`` at the five corners and the six crossings (``doc/crossings-bal.md``).
   * - DR-25
     - minor
     - Gates contacted at both ends with one licon a head give 2.19 ohm for M1, over a 2 ohm budget.
     - Budget 2.5 ohm. Two licons a gate end give 1.98 ohm. M2's and M3's share comes from the ``gate_noise`` bench.
     - ``ac`` bench. ``gate_noise`` bench on the extracted core in every sign-off run: +0.027 to +0.040 dB, 3.47 dB worst with them (ss_hot).
   * - R-13
     - minor
     - ``measure/wake.py`` printed only a note when ``rdy`` never rose and exited 0, while the README publishes the gain error at ``rdy``.
     - A wake record without an ``rdy`` edge fails.
     - ``make test``: a synthetic wake-up whose ``rdy`` rises after the record ends must fail with its message.
   * - R-14
     - serious
     - The datasheet generator recomputed each row's worst corner and stopped when it disagreed with signoff's table, and a test checked it against a hand-made copy of that table, which audits what signoff checks.
     - The datasheet copies Worst, Where, Least, Greatest and Status as signoff printed them. Its own worst-corner pick serves only figures that signoff does not judge (the power-down current at 70 C and the model's differences).
     - ``make test``: a changed row of signoff's table is copied as printed, a row without its corner fails, and the pick's tests of unequal values in both orders stay. ``make datasheet``.
   * - R-15
     - minor
     - The datasheet labelled the Icarus reset row "model" and gave the flow rows' worst as "(tt)".
     - The reset row's source is the RTL, the slack rows' place is the slow and fast Liberty, and the violations row's place is the routed layout.
     - ``make datasheet`` (``doc/datasheet.md``).
   * - R-11
     - serious
     - Measurement code that makes gating or published figures had no tests: the flow report parser inside ``benches/flow/flow_wake.sh``, ``measure/blocker.py`` (which printed -200 with no blocker) and the model sweeps' intercept fit. The sweeps record gave its ripple figure as fixed text.
     - The parser is ``benches/flow/flow_report.py`` with report cases. The blocker reading fails with no blocker. The intercept takes the small-signal gain from the fundamental's gain taken back to zero drive, because a test on a known cubic read 0.11 dB low with the old fit (design note "Intercept fit pulled down by a compressed fundamental"). The ripple is computed from the AM-AM tables.
     - ``make test``: report cases with either corner worse, a missing corner, a garbled slack and a violation count that disagrees; synthetic two-tone records of known wanted gain within 0.002 dB; known cubics within 0.01 dB of their IIP3; a table of known ripple. ``flow`` bench in the sign-off run.
   * - R-20
     - minor
     - With ``en`` low before ``rst_n`` fell, the RTL's flops were never cleared, and ``pre`` and ``rdy`` stayed unknown.
     - ``clear_n`` in ``always_comb`` (design note "Reset taken while en is already low").
     - ``logic`` bench, Icarus reset test.

Standby and wake
----------------

These repairs come from the same review and its plan for standby and wake. The IP now opens the reference path in power-down and gates the sequencer's clock with ``en``, the benches' reference is the output of a PMOS mirror from vdd, and the precharge count is two cycles.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-9
     - serious
     - In power-down the whole reference current kept flowing into its clamp at every corner, which at 0.3 to 1% duty equals the whole active budget, and the benches' ideal reference hid its recovery.
     - A series switch in ``lna_enable`` (nfet_01v8, 100/0.15 um in 20 fingers, gate on ``on``) opens the iref path, and the clamp holds the mirror's own input at vss (design note "Reference switch size"). The benches' reference is a kit PMOS mirror from its own supply at the corner's vdd, fed 50 uA into its diode, so its output falls into triode in power-down.
     - ``supply`` bench on ``selkie_lna`` at every corner: the ``standby`` row, at most 1 uA from vdd and into the iref pin together. ``wake`` bench, which starts from that state. ``make crossings``.
   * - R-16
     - minor
     - The wake-time rule existed twice with different settled windows, the review table cited figures that the README no longer held, and the P1dB reading caveat was given five times with three sizes.
     - One rule, ``measure.wake.settling``, used by the wake bench and the model's parameter writer: settled gain over the last 100 ns, drift against the 100 ns before. Each figure stands once, in the document that names its run, and the caveat once, in the README.
     - ``make test`` (synthetic wake-ups of known wake time and ``rdy``, read by both users of the rule). The README and the datasheet.
   * - DR-22
     - serious
     - A precharge counted on the 26 MHz clock cannot give a 150 ns wake, and with ``en`` just before an edge a count of one would end the precharge before ss_cold's 117 ns plateau.
     - PRE_CYCLES = 2 and READY_CYCLES = 4. The wake bench runs ``en`` 1 ns after a clock edge at every corner and 2 ns before one at ss_cold, and ``make crossings`` runs the latter at the slow crossings. The record ends at 500 ns (design note "Wake bench cost").
     - ``wake`` bench: the ``wake_budget`` and ``rdy_after_settled`` rows (200 ns, and ``rdy`` within 100 ns after the gain has settled) at both phases. ``logic`` bench at every phase of ``en``, a short ``en`` pulse and a late clock. ``make crossings``.
   * - DR-23
     - serious
     - With ``en`` low and ``clk`` running the sequencer's gate netlist drew 3.5 to 3.9 uA at ff, 1.9 V, 70 C, and the supply bench simulated ``lna_rf`` without it.
     - A latch transparent while ``clk`` is low holds ``en``, and its AND with ``clk`` clocks every flop (design note "Sequencer clock gate"). The supply bench simulates ``selkie_lna`` with the clock running.
     - ``make test`` (``make wake-standby`` on the gate netlist, with the clock running and stopped). ``supply`` bench on ``selkie_lna`` at every corner. ``flow`` bench.
   * - DR-26
     - minor
     - A 120 CPU-minute budget allowed 60 minutes on CI's 2 cores, twice the specification's 30-minute aim.
     - Budget 60 CPU minutes. The shorter wake record is the main saving.
     - The whole ``.ci/run`` timed on 8 cores and pinned to 2, in the README.

Gain held over the range
------------------------

These repairs come from the review of the parasitics work and from the review of the plan for the bias law that followed it. M1's current now follows the bias law of ``lna_law``, a Widlar leg of twenty reference units over a ``res_high_po`` resistor less a constant 75 uA (design note "M1 bias law"), and M3's stays constant. The replica chain was repaired with it (R-7 above). The budgets are judged on the extracted core with every parasitic in, over the five corners and the six crossings, by ``make crossings`` (``doc/crossings.md``), and the rows that judge them at the five corners are in every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-17
     - serious
     - Magic extracts the met1 replica resistor's body as a node joined to the rest by capacitance only, so every operating point of the ac, compress and stability benches fell back to ngspice's transient one.
     - The finger merge splits each metal resistor into two halves at its body node, which it reads from the top cell's ``.ext``, and fails on any node of the merged netlist without a DC path to a port.
     - ``make test`` (a metal resistor split at its body, one without its body, and a plate with no DC path). No run of the sign-off or of ``make crossings`` carries the note of a transient operating point.
   * - R-18
     - serious
     - The gain spanned 17.79 to 23.43 dB over the corners and crossings, so the noise figure was worst at one end and P1dB at the other.
     - The bias law on M1, and the replica chain repaired (R-7, DR-29).
     - ``make crossings`` on the extracted core: gain span 2.66 dB (19.28 to 21.94 dB), noise figure with M2's and M3's gate resistance at most 3.47 dB (ss_hot), P1dB at least -14.81 dBm (ff_cold), expansion at most 0.34 dB. Rows ``nf_with_gate_resistance`` and ``p1db_budget`` at the five corners in every sign-off run.
   * - R-19
     - minor
     - S11 had lost 4 dB of margin when Ls went to 0.85 nH.
     - Budget of -10.4 dB anywhere, -11 dB the aim. Not met at one crossing, -10.07 dB at ff, high resistance and capacitance, 1.9 V, 70 C, where the law runs M1 at 0.91 of its typical current. Three attempts in the design note "Input match at the fast, high-resistance crossing with the bias law". Listed in ``signoff/pending``.
     - ``ac`` bench: the ``s11_budget`` row at the five corners in every sign-off run (worst -10.99 dB at ff_hot), and the ``s11_aim`` stretch row. ``make crossings``.
   * - DR-27
     - serious
     - A Widlar leg fed from a fixed current follows only part of the T/R law.
     - The law is judged by the RF budgets, not by T/R. The Widlar leg's relative change is multiplied by 1.74 by taking a constant 75 uA back at its output, which brings the output near T/R where temperature and resistance move together, and up to 9% off it where they oppose.
     - ``law`` bench on the cell alone at the five corners and the crossings (design note "M1 bias law"). ``make crossings``.
   * - DR-28
     - serious
     - The law on both stages took the supply current to 7.69 mA at ff_hot.
     - The law on M1 only. The law's resistor is 1% longer than for 100 uA out at tt, which holds ff_hot inside its budget (design note "M1 bias law").
     - ``supply`` bench: the ``idd_budget`` row at tt (5.90 mA against 6.0 mA) and ``idd_budget_hot`` at ss_hot and ff_hot (6.99 mA at ff_hot against 7.0 mA) in every sign-off run. ``make crossings``: at most 6.81 mA at the 70 C crossings.
   * - DR-29
     - serious
     - With an ideal law and the replica chain as it was, M1 read -3.9 to +5.7% against the law at the five corners.
     - As R-7.
     - ``mismatch`` bench with no mismatch: the ``bias_systematic`` row at the five corners in every sign-off run, against a copy of the law cell on the core's own reference current. ``make bias-error`` at the crossings.
   * - DR-30
     - minor
     - The -11 dB S11 budget was missed with the law and by the experiment that the plan quoted.
     - As R-19.
     - As R-19.

Balanced output
---------------

The balanced output was built to the plan's section "Balanced output", which the third round reviewed, and no separate review of the built circuit was held. It adds no finding to the tables above. The runs that cover the plan's findings for it are these:

- DR-24: the ``ac``, ``compress`` and ``stability`` benches of ``signoff/selkie_lna_bal.toml`` carry the 1 nH and 0.3 nH bonds, Ls on its own ground bond, the damped decoupling, and the mixer pair's return on the on-chip vss, at the five corners in every sign-off run. Stability is taken at a differential port through an ideal 1:1 transformer, an instrument outside the IP, returned to the on-chip vss, with the mixer removed. ``make crossings-bal`` repeats them at the six crossings, where K stays above 92 and B1 above 0.17.
- DR-26: the CPU minutes that the balanced configuration adds to a whole CI run are in the README, beside the total.

