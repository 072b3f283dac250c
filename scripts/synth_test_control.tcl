# ------------------------------------------------------------------------------
# synth_test_control.tcl : test control synthesis to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# read_slang lists the module ports in a different order from the source, and
# the subcircuit takes its port order from the netlist, so the Yosys front end
# is used instead.
read_verilog -sv rtl/test_control.sv
synth -top test_control -flatten

# Every output gate drives wide switch gates, so cells below drive strength 2
# are kept out. The lpflow power-management cells are avoided, since some
# need a KAPWR supply that the subcircuit does not have.
abc -liberty $liberty -dont_use *_0 -dont_use *_1 -dont_use *lpflow*

opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Ports that alias one net each get their own buffer, since a SPICE
# subcircuit cannot join two ports without an element between them.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

stat -liberty $liberty
file mkdir build/logic
write_verilog -noattr -noexpr build/logic/test_control.v
