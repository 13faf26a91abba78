# Wake-up sequencer: gate netlist and RTL smoke bench

WAKE_BUILD := build/wake
WAKE_RTL := rtl/lna_wake.sv
WAKE_KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: wake test-rtl wake-standby

wake: $(WAKE_BUILD)/lna_wake.spice

$(WAKE_BUILD)/lna_wake.json: $(WAKE_RTL) synth/synth_wake.tcl
	@test -n "$(PDK_ROOT)" || { echo "wake: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(WAKE_BUILD)
	TMPDIR=/tmp yosys -q -l $(WAKE_BUILD)/synth.log -c synth/synth_wake.tcl

$(WAKE_BUILD)/lna_wake.spice: $(WAKE_BUILD)/lna_wake.json synth/wake_netlist.py
	@test -n "$(PDK_ROOT)" || { echo "wake: PDK_ROOT is not set" >&2; exit 1; }
	python3 synth/wake_netlist.py --kit-spice $(WAKE_KIT_SPICE) $< $@

test-rtl: $(WAKE_RTL) benches/sequencer/lna_wake_tb.sv
	mkdir -p $(WAKE_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(WAKE_BUILD)/lna_wake_tb.vvp $^
	vvp -n $(WAKE_BUILD)/lna_wake_tb.vvp

# Standby current of the gate netlist with en low, clock running and stopped
WAKE_STANDBY := $(WAKE_BUILD)/standby

wake-standby: $(WAKE_BUILD)/lna_wake.spice tests/cases/wake_standby.sp
	@test -n "$(PDK_ROOT)" || { echo "wake-standby: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf $(WAKE_STANDBY)
	mkdir -p $(WAKE_STANDBY)
	cp tests/cases/wake_standby.sp $(WAKE_BUILD)/lna_wake.spice $(WAKE_STANDBY)/
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set ngbehavior=hsa' \
		> $(WAKE_STANDBY)/.spiceinit
	cd $(WAKE_STANDBY) && ngspice -b wake_standby.sp > wake_standby.log 2>&1 \
		|| { tail -n 20 wake_standby.log >&2; exit 1; }
	@grep -E '^idd_(run|stop)_ua = ' $(WAKE_STANDBY)/wake_standby.log
