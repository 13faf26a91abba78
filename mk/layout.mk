# Core layout: Magic batch run of the layout scripts, and its picture

LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/lna_core.gds
LAYOUT_LEF := $(LAYOUT_BUILD)/lna_core.lef
LAYOUT_SCRIPTS := layout/lna_core.tcl layout/lna_mirror.tcl
LAYOUT_PNG := doc/lna_core_layout.png
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_LEF)

# Magic leaves batch mode with status 0 after a Tcl error, so the log and the
# GDS decide. The old GDS goes first, so that a failed run leaves none.
$(LAYOUT_GDS): $(LAYOUT_SCRIPTS)
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_core.tcl \
		< /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 \
		|| { tail -n 20 $(LAYOUT_BUILD)/magic.log >&2; rm -f $@; exit 1; }
	@if grep -q '^Error' $(LAYOUT_BUILD)/magic.log || test ! -s $@; then \
		grep '^Error' $(LAYOUT_BUILD)/magic.log >&2; \
		echo "layout: Magic wrote no $@" >&2; rm -f $@; exit 1; fi

# LEF abstract of the same GDS. The ports come from the schematic's subcircuit
# line, and each must be a PIN of the abstract.
$(LAYOUT_LEF): $(LAYOUT_GDS) layout/lef_core.tcl spice/lna_core.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef_core.tcl \
		< /dev/null > $(LAYOUT_BUILD)/lef.log 2>&1 \
		|| { tail -n 20 $(LAYOUT_BUILD)/lef.log >&2; rm -f $@; exit 1; }
	@if grep -q '^Error' $(LAYOUT_BUILD)/lef.log || ! grep -q '^END LIBRARY' $@ 2>/dev/null; then \
		grep '^Error' $(LAYOUT_BUILD)/lef.log >&2; \
		echo "lef: Magic wrote no complete $@" >&2; rm -f $@; exit 1; fi
	@ports=$$(sed -n 's/^\.subckt lna_core //p' spice/lna_core.spice); \
	test -n "$$ports" || { echo "lef: no lna_core ports in spice/lna_core.spice" >&2; rm -f $@; exit 1; }; \
	for port in $$ports; do grep -q "^  PIN $$port\$$" $@ \
		|| { echo "lef: port $$port is no PIN of $@" >&2; rm -f $@; exit 1; }; done

layout-png: $(LAYOUT_PNG)

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py --gds $(LAYOUT_GDS) --png $@

# Extraction that the benches simulate: Magic's flat netlist with every
# capacitor, fingers merged back into one device each
EXTRACT_BUILD := build/extract
EXTRACTED := $(EXTRACT_BUILD)/lna_core.spice

.PHONY: extract

extract: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT_GDS) layout/extract_core.tcl layout/merge_fingers.py spice/lna_core.spice
	rm -rf $(EXTRACT_BUILD)
	mkdir -p $(EXTRACT_BUILD)
	cd $(EXTRACT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/extract_core.tcl \
		< /dev/null > magic.log 2>&1 || { tail -n 20 magic.log >&2; exit 1; }
	@if grep -q '^Error' $(EXTRACT_BUILD)/magic.log || test ! -s $(EXTRACT_BUILD)/lna_core.flat.spice; then \
		grep '^Error' $(EXTRACT_BUILD)/magic.log >&2; \
		echo "extract: Magic wrote no $(EXTRACT_BUILD)/lna_core.flat.spice" >&2; exit 1; fi
	python3 layout/merge_fingers.py $(EXTRACT_BUILD)/lna_core.flat.spice spice/lna_core.spice $@ --ext $(EXTRACT_BUILD)/lna_core.ext
