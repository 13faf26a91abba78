# OpenROAD flow of the wake-up sequencer, into build/flow

.PHONY: flow

flow:
	bash benches/flow/flow_wake.sh
