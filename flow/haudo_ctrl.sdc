# ============================================================================
# haudo_ctrl.sdc  Clocks, port delays and derates of haudo_ctrl
# ============================================================================
current_design haudo_ctrl

# ---------------------------------------------------------------- clocks
create_clock -name REFCLK   -period 31.25 [get_ports REFCLK]
create_clock -name DIVOUT   -period 10.0  [get_ports DIVOUT]
create_clock -name TEST_SCK -period 100.0 [get_ports TEST_SCK]

# The reference, the carrier divided by 32 and the tester's shift clock
# share no source. Each crossing goes through a synchroniser.
set_clock_groups -asynchronous \
  -group {REFCLK} -group {DIVOUT} -group {TEST_SCK}

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
} else {
  set_clock_transition 0.15 [all_clocks]
}

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
set adpll_inputs  [get_ports {EN COARSE[*] FINE[*] TRIM[*]}]
set tester_inputs [get_ports {RST_N TEST WIN[*]}]
set bank_outputs  [get_ports {en_rf coarse[*] fine_th[*] trim[*]}]
set test_outputs  [get_ports {TEST_DONE TEST_PASS}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 $bank_outputs
set_load 0.050 [get_ports {TEST_DONE TEST_PASS TEST_SDO}]

# ---------------------------------------------------------------- ADPLL code and enable
# The ADPLL launches a new code on REFCLK. The code must reach the bank
# switches within the same reference cycle, with 10 ns left for the banks.
set_input_delay  -clock REFCLK -max 12.0 $adpll_inputs
set_input_delay  -clock REFCLK -min  0.5 $adpll_inputs
set_output_delay -clock REFCLK -max 10.0 $bank_outputs
set_output_delay -clock REFCLK -min  0.0 $bank_outputs

# ---------------------------------------------------------------- tester
set_input_delay  -clock REFCLK   -max 15.0 $tester_inputs
set_input_delay  -clock REFCLK   -min  0.0 $tester_inputs
set_output_delay -clock REFCLK   -max 15.0 $test_outputs
set_output_delay -clock REFCLK   -min  0.0 $test_outputs
set_output_delay -clock TEST_SCK -max 40.0 [get_ports TEST_SDO]
set_output_delay -clock TEST_SCK -min  0.0 [get_ports TEST_SDO]
