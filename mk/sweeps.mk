# Runs outside CI: range crossings of both outputs, 300-sample mismatch, the bias error without
# mismatch, the ground inductance allowed, schematic noise shares, and the blocker and intercept records on the model

CROSSINGS := ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot
RANGE_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold,$(CROSSINGS)
CROSSING_BENCHES := ac stability supply compress gate_noise
CROSSING_FOLDER := sim.$(subst $(eval) ,+,$(CROSSING_BENCHES))/spec
CROSSING_RUN := build/signoff/crossings.$(CROSSING_FOLDER)
SHARE_CORNERS := tt,ss_hot,ff_hot
# The fastest phase of en gives the shortest precharge, so it runs where the plateau is slowest
SLOW_CROSSINGS := ss_cold_1v9,ss_rclow_cold,ss_rclow_hot
FAST_PHASE := en_delay_ns=36.46

.PHONY: crossings crossings-bal mismatch-300 bias-error ground-bond noise-shares model-sweeps

# signoff sim exits non-zero when a row is missed, and the table records misses too.
# It empties its run folder first, so a run that made no figures leaves no table.
crossings: build
	signoff sim -j $(SIGNOFF_JOBS) sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(RANGE_CORNERS); \
	status=$$?; \
	python3 report/sweep_table.py $(CROSSING_RUN) --span gain \
	  "Made by \`make crossings\`: signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(RANGE_CORNERS), the five locked corners and the six crossings. The locked corners are defined in the locked limits and the crossings in sweeps/range_crossings.toml, and a configured netlist is the extracted core." \
	  > build/crossings.md && echo "crossings: signoff sim exited $$status"
	signoff sim -j $(SIGNOFF_JOBS) sweeps/crossings.toml wake --corner $(SLOW_CROSSINGS) --at $(FAST_PHASE); \
	status=$$?; \
	{ echo; python3 report/sweep_table.py build/signoff/crossings.sim.wake/spec \
	  "Made by \`make crossings\`: signoff sim sweeps/crossings.toml wake --corner $(SLOW_CROSSINGS) --at $(FAST_PHASE), the wake-up with en 2 ns before a clock edge. A configured netlist is the extracted core, and the sequencer is simulated from the kit's cell netlists."; } \
	  >> build/crossings.md && echo "crossings: signoff sim wake exited $$status"
	mv build/crossings.md doc/crossings.md

CROSSING_BAL_RUN := build/signoff/crossings_bal.$(CROSSING_FOLDER)
crossings-bal: build
	signoff sim -j $(SIGNOFF_JOBS) sweeps/crossings_bal.toml $(CROSSING_BENCHES) --corner $(RANGE_CORNERS); \
	status=$$?; \
	python3 report/sweep_table.py $(CROSSING_BAL_RUN) --span gain \
	  "Made by \`make crossings-bal\`: signoff sim sweeps/crossings_bal.toml $(CROSSING_BENCHES) --corner $(RANGE_CORNERS), the balanced output at the five locked corners and the six crossings. The corners are those of the single-ended output, its rows those of signoff/selkie_lna_bal.toml, and a configured netlist is the extracted core." \
	  > build/crossings-bal.md && echo "crossings-bal: signoff sim exited $$status"
	mv build/crossings-bal.md doc/crossings-bal.md

mismatch-300: build
	signoff sim -j $(SIGNOFF_JOBS) signoff/selkie_lna.toml mismatch --corner tt --samples 300; \
	status=$$?; \
	python3 report/sweep_table.py build/signoff/selkie_lna.sim.mismatch/spec \
	  "Made by \`make mismatch-300\`: signoff sim signoff/selkie_lna.toml mismatch --corner tt --samples 300. A configured netlist is the extracted core." \
	  > doc/mismatch-300.md && echo "mismatch-300: signoff sim exited $$status, table in doc/mismatch-300.md"

# M1 against the law generator without mismatch at the locked corners and the crossings, then
# at typical with the series resistance of Ls halved and doubled
bias-error: build
	signoff sim -j $(SIGNOFF_JOBS) sweeps/crossings.toml mismatch --samples 0 --corner $(RANGE_CORNERS); \
	echo "bias-error: signoff sim exited $$?"
	python3 report/log_table.py build/signoff/crossings.sim.mismatch/spec/mismatch $(RANGE_CORNERS) law_error_pct,im1_ma,law_ua \
	  "Made by \`make bias-error\`: signoff sim sweeps/crossings.toml mismatch --samples 0 --corner $(RANGE_CORNERS). M1's error in percent against the law generator's own output times 24 with no mismatch, M1's current in mA and the generator's output in uA. The locked corners are defined in the locked limits and the crossings in sweeps/range_crossings.toml. A configured netlist is the extracted core." \
	  > build/bias-error.md
	signoff sim -j $(SIGNOFF_JOBS) signoff/selkie_lna.toml mismatch --samples 0 --corner tt --at ls_rscale=0.5,1,2; \
	echo "bias-error: signoff sim exited $$?"
	python3 report/log_table.py build/signoff/selkie_lna.sim.mismatch/spec/mismatch \
	  tt_ls_rscale_0.5,tt_ls_rscale_1.0,tt_ls_rscale_2.0 ibias_error_pct,law_error_pct \
	  "Made by \`make bias-error\`: signoff sim signoff/selkie_lna.toml mismatch --samples 0 --corner tt --at ls_rscale=0.5,1,2. M1's error in percent with no mismatch against 48 times the reference and against 24 times the law generator's output, with the series resistance of Ls at half, once and twice its value at 2.14 GHz. A configured netlist is the extracted core." \
	  > build/ls-resistance.md
	cat build/bias-error.md build/ls-resistance.md

# Stability against the inductance of the vss bond, at the locked corners
LOCKED_CORNERS := tt ss_cold ss_hot ff_hot ff_cold
GROUND_BONDS := 0.3 0.5 0.7 1.0 1.5
comma := ,
GROUND_RUNS := $(subst $(eval) ,$(comma),$(strip $(foreach c,$(LOCKED_CORNERS),$(foreach b,$(GROUND_BONDS),$(c)_vss_bond_nh_$(b)))))
ground-bond: build
	signoff sim -j $(SIGNOFF_JOBS) signoff/selkie_lna.toml stability \
	  --corner $(subst $(eval) ,$(comma),$(LOCKED_CORNERS)) --at vss_bond_nh=$(subst $(eval) ,$(comma),$(GROUND_BONDS)); \
	echo "ground-bond: signoff sim exited $$?"
	python3 report/log_table.py build/signoff/selkie_lna.sim.stability/spec/stability $(GROUND_RUNS) k_min,b1_min \
	  "Made by \`make ground-bond\`: signoff sim signoff/selkie_lna.toml stability --corner $(subst $(eval) ,$(comma),$(LOCKED_CORNERS)) --at vss_bond_nh=$(subst $(eval) ,$(comma),$(GROUND_BONDS)). Least Rollett K and B1 from 0.1 to 10 GHz with the vss bond at each inductance in nH, the vdd bond at 1 nH. A configured netlist is the extracted core." \
	  > build/ground-bond.md
	mv build/ground-bond.md doc/ground-bond.md

noise-shares: build
	signoff sim -j $(SIGNOFF_JOBS) sweeps/crossings.toml noise_shares gate_noise --schematic --corner $(SHARE_CORNERS)

# The model runs need every corner's parameter file, and the table records a missed row too
model-sweeps: build
	signoff sim -j $(SIGNOFF_JOBS) signoff/selkie_lna.toml model; \
	echo "model-sweeps: signoff sim model exited $$?"
	signoff sim -j $(SIGNOFF_JOBS) sweeps/model.toml blocker --corner tt --at blocker_dbm=-60,-27,-13; \
	echo "model-sweeps: signoff sim blocker exited $$?"
	python3 report/model_sweeps.py build/signoff/selkie_lna.sim.model/spec/model \
	  build/signoff/model.sim.blocker/spec build/model_sweeps > build/model-sweeps.md
	mv build/model-sweeps.md doc/model-sweeps.md
