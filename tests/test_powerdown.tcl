#!/usr/bin/env tclsh
# ============================================================================
# test_powerdown.tcl  Cell check, logic current and sum of the power-down bench
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]
source [file join $root bench powerdown_logic.tcl]
work_folder pd
set stub [file join $root tests cases pd_logic_stub.spice]

proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        result $name [string match $pattern $message] "wrong message: $message"
    } else {
        result $name 0 "no error"
    }
}

# ---------------------------------------------------------------- cell check
write_file $work/supplied.spice ".subckt sky130_fd_sc_hd__stub_1 a b\n.ends\n"
write_file $work/short.spice ".subckt sky130_fd_sc_hd__other_1 a b\n.ends\n"
write_file $work/nocells.spice ".subckt haudo_ctrl a b\nR1 a b 1k\n.ends\n"
expect_error pd_cells_missing {check_logic_cells $stub $work/short.spice} "*sky130_fd_sc_hd__stub_1*"
result pd_cells_supplied [expr {![catch {check_logic_cells $stub $work/supplied.spice}]}] "rejected a complete list"
expect_error pd_cells_no_netlist {check_logic_cells $work/absent.spice $work/supplied.spice} "*missing*"
expect_error pd_cells_none {check_logic_cells $work/nocells.spice $work/supplied.spice} "*no kit cell*"

# ---------------------------------------------------------------- sum
if {[catch {total_current {i_macro_ua 0.7} {i_logic_ua 0.4}} figures]} {
    result pd_sum 0 $figures
} else {
    result pd_sum [expr {abs([dict get $figures i_total_ua] - 1.1) < 1e-9}] "i_total_ua = [dict get $figures i_total_ua]"
}
expect_error pd_sum_missing {total_current {i_macro_ua 0.7} {}} "*i_logic_ua*"
expect_error pd_sum_garbled {total_current {i_macro_ua 0.7x} {i_logic_ua 0.4}} "*not a current*"
expect_error pd_sum_negative {total_current {i_macro_ua 0.7} {i_logic_ua -0.4}} "*not a current*"

# ---------------------------------------------------------------- logic deck
# the stand-in draws 1.8 V over 1.8 Mohm, 1.000 uA
# (the stand-in defines its own cell, so the supplied cells are none)
write_file $work/header.spice ".param vdd=1.8\n"
write_file $work/empty.spice "* no cells\n"
set deck [string map [list MODELS $work/header.spice CELLS $work/empty.spice LOGIC $stub] \
    [read_file [file join $root bench powerdown_logic.sp]]]
write_file $work/logic.sp $deck
if {[catch {run_ngspice $work/logic.sp} figures]} {
    result pd_logic_known 0 $figures
} else {
    check_figures pd_logic_known $figures {i_logic_ua 1.0 0.01} {}
}

finish
