# Datasheet: doc/datasheet.md and its plots from a sign-off run

DATASHEET_RUN ?= build/signoff/selkie_lna
DATASHEET_NAME ?= `signoff run signoff/selkie_lna.toml`
DATASHEET_HOT := ss_hot,ff_hot
DATASHEET_SUPPLY := build/signoff/selkie_lna.sim.supply

.PHONY: datasheet

# The sign-off runs the supply bench at tt alone, so the power-down current at
# 70 C needs its own run. signoff sim exits non-zero on a row missed at these
# corners, which the datasheet does not judge, so its files decide instead.
datasheet: build
	@test -f $(DATASHEET_RUN)/report.json || { echo "datasheet: no sign-off run in $(DATASHEET_RUN); run make signoff" >&2; exit 1; }
	signoff sim -j $(SIGNOFF_JOBS) signoff/selkie_lna.toml supply --corner $(DATASHEET_HOT); \
	echo "datasheet: signoff sim supply exited $$?"
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) report/datasheet.py $(DATASHEET_RUN) --name '$(DATASHEET_NAME)' \
	  --also $(DATASHEET_SUPPLY)
