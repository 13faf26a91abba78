# Datasheet: doc/datasheet.md and its plots from a sign-off run

DATASHEET_RUN ?= build/signoff/selkie_lna
DATASHEET_NAME ?= `signoff run signoff/selkie_lna.toml`

.PHONY: datasheet

datasheet: build
	@test -f $(DATASHEET_RUN)/report.json || { echo "datasheet: no sign-off run in $(DATASHEET_RUN); run make signoff" >&2; exit 1; }
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) report/datasheet.py $(DATASHEET_RUN) --name '$(DATASHEET_NAME)'
