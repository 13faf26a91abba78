# Gate netlist of lna_wake on sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build build/wake
file mkdir $build

# Keep the mapping off the lpflow and probe cells. Some of them carry a second
# supply pin, which the netlist generator does not tie.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

read_liberty -lib $liberty
read_slang rtl/lna_wake.sv --top lna_wake
hierarchy -check -top lna_wake
synth -top lna_wake -flatten

# Map onto the kit
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Constants and shared port nets
# A SPICE subcircuit cannot join two ports without a device, so ports that
# share a net get a buffer. Constants become conb_1 tie cells, whose unused
# pin the netlist generator refuses. We accept that stop because this design
# has no constant and one would point to a mapping fault.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X

check -assert
stat -liberty $liberty

write_json $build/lna_wake.json
write_verilog -noattr $build/lna_wake.v
