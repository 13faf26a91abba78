# Datasheet: doc/datasheet.md and its plots from the sign-off runs of both outputs

DATASHEET_RUN ?= build/signoff/selkie_lna
DATASHEET_NAME ?= `signoff run signoff/selkie_lna.toml`
DATASHEET_BAL_RUN ?= build/signoff/selkie_lna_bal
DATASHEET_BAL_NAME ?= `signoff run signoff/selkie_lna_bal.toml`

.PHONY: datasheet

datasheet: build
	@test -f $(DATASHEET_RUN)/report.json || { echo "datasheet: no sign-off run in $(DATASHEET_RUN); run make signoff" >&2; exit 1; }
	@test -f $(DATASHEET_BAL_RUN)/report.json || { echo "datasheet: no sign-off run in $(DATASHEET_BAL_RUN); run make signoff" >&2; exit 1; }
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) report/datasheet.py $(DATASHEET_RUN) --name '$(DATASHEET_NAME)' \
	  --balanced $(DATASHEET_BAL_RUN) --balanced-name '$(DATASHEET_BAL_NAME)'
