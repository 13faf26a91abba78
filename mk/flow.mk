# OpenROAD flow of the wake-up sequencer, into build/flow

.PHONY: flow

flow:
	bash scripts/flow_wake.sh
