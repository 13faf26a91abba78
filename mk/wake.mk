# Wake-up sequencer: gate netlist and RTL smoke bench

WAKE_BUILD := build/wake
WAKE_RTL := rtl/lna_wake.sv
WAKE_KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: wake test-rtl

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
