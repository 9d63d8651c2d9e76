#!/usr/bin/env tclsh
# ============================================================================
# test_stress_measure.tcl  Device voltage measure on known waveforms
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]
work_folder stress
set deck [read_file [file join $root tests cases stress_measure_known.sp]]

proc check {name groups devices expect absent} {
    global deck root
    set text [string map [list MEASURE [file join $root bench stress_measure.spice] \
        GROUPS $groups DEVICES $devices] $deck]
    check_deck $name $text {} stress_measure_known.sp $expect $absent
}

# gate grounded, plate from 1.5 to 2.5 V: |V_GD| peaks at 2.5 V, V_DS at 2.2 V
check stress_gate_grounded {bank} {1 ground p q} {v_dev_max 2.5 0.002 vmax_bank 2.5 0.002} {}
check stress_terminals_swapped {bank} {1 p ground q} {v_dev_max 2.5 0.002} {}
check stress_source_side {bank} {1 q r p} {v_dev_max 2.2 0.002} {}

# the worst device and each group's worst, in both orders
check stress_worst_last {pair bank} {1 ground r ground 2 ground p q} {
    v_dev_max 2.5 0.002 vmax_pair 1.2 0.002 vmax_bank 2.5 0.002
} {}
check stress_worst_first {pair bank} {2 ground p q 1 ground r ground} {
    v_dev_max 2.5 0.002 vmax_pair 1.2 0.002 vmax_bank 2.5 0.002
} {}

# a missing node or an unknown group prints nothing
check stress_missing_node {pair bank} {1 ground r ground 2 ground xdut.nothere q} {} {
    v_dev_max vmax_pair vmax_bank
}
check stress_missing_first {pair bank} {2 ground nothere q 1 ground p ground} {} {
    v_dev_max vmax_pair vmax_bank
}
check stress_unknown_group {pair} {1 ground r ground 2 ground p q} {} {v_dev_max vmax_pair}
check stress_no_devices {pair} {} {} {v_dev_max vmax_pair}

finish
