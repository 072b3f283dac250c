# ------------------------------------------------------------------------------
# constraint.sdc : tester timing of test_control
# ------------------------------------------------------------------------------

current_design test_control

# ------------------------------------------------------------------------------
# Virtual tester clock
# ------------------------------------------------------------------------------

# The block is combinational and has no clock pin. A tester applies vectors at
# up to 50 MHz, and every output must settle within one vector.
set period   20.0
set io_delay [expr {0.2 * $period}]

create_clock -name tester -period $period

set_input_delay  $io_delay -clock tester [all_inputs]
set_output_delay $io_delay -clock tester [all_outputs]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# The largest load is EL_B, the gates of two 12 um by 0.35 um lvt PMOS
# switches (about 80 fF). 0.1 pF covers it with its wire.
set_load 0.1 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
