#!/usr/bin/env tclsh
# ============================================================================
# test_test_mode_measure.tcl  Production test counts on known pin waveforms
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]
work_folder testmode
set template [read_file [file join $root tests cases test_mode_known.sp]]

# REFCLK rising edges cross half the supply 50 ps into their ramp
set ref_period 31.25e-9
proc ref_edge {index} {
    global ref_period
    return [expr {5.05e-9 + $index*$ref_period}]
}

# ---------------------------------------------------------------- waveforms
# Each code starts 0.3 ns after a REFCLK edge, 28 edges apart, as the logic
# steps them. DIVOUT runs at periods of its own before and at each code.
set code_edges {8 36 64 92}
set done_edge  120

proc levels {changes} {
    set points [list 0 [lindex $changes 1]]
    set level [lindex $changes 1]
    foreach {time value} [lrange $changes 2 end] {
        lappend points [format %.6g $time] $level [format %.6g [expr {$time + 100e-12}]] $value
        set level $value
    }
    return [join $points " "]
}

# rising edges of DIVOUT: list of ramp starts, given periods before and at
# each code, stopping at stop
proc divout_edges {periods stop} {
    global code_edges
    set bounds [lmap edge $code_edges {expr {[ref_edge $edge] + 0.3e-9}}]
    set edges {}
    set time 20e-9
    while {$time < $stop} {
        lappend edges $time
        set interval 0
        foreach bound $bounds {
            if {$time >= $bound} {
                incr interval
            }
        }
        set time [expr {$time + [lindex $periods $interval]}]
    }
    return $edges
}

# 5 ns high, 100 ps edges
proc divout_pwl {edges} {
    set points {0 0}
    foreach start $edges {
        lappend points [format %.6g $start] 0 [format %.6g [expr {$start + 100e-12}]] 1.8 \
            [format %.6g [expr {$start + 5e-9}]] 1.8 [format %.6g [expr {$start + 5.1e-9}]] 0
    }
    return [join $points " "]
}

# DIVOUT rising edges inside each window, from edge 8 to edge 24 after its
# code's REFCLK edge
proc expected_edges {edges} {
    global code_edges
    set counts {}
    foreach edge $code_edges {
        set open [ref_edge [expr {$edge + 8}]]
        set close [ref_edge [expr {$edge + 24}]]
        set count 0
        foreach start $edges {
            set crossing [expr {$start + 50e-12}]
            if {$crossing > $open && $crossing <= $close} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}

# TEST_SDO: bit 1 from TEST_DONE, each later bit from a quarter period
# after the sample before it, mid_bit held at 0.9 V when given. The bit is
# promised only at the rising edge, and moving it ahead of the falling edge
# makes a measure that samples on the falling edge read the next bit.
proc sdo_changes {counts done sck_start {mid_bit 0}} {
    set bits {}
    foreach count $counts {
        for {set bit 11} {$bit >= 0} {incr bit -1} {
            lappend bits [expr {($count >> $bit) & 1}]
        }
    }
    set changes [list 0 0]
    set index 1
    foreach bit $bits {
        if {$index == 1} {
            set time $done
        } else {
            set time [expr {$sck_start + ($index - 2)*20e-9 + 5e-9}]
        }
        set level [expr {$index == $mid_bit ? 0.9 : 1.8*$bit}]
        lappend changes $time $level
        incr index
    }
    lappend changes [expr {$sck_start + 47*20e-9 + 5e-9}] 0
    return $changes
}

proc deck_text {options} {
    global template root code_edges done_edge
    set periods [dict get $options periods]
    set done [expr {[ref_edge $done_edge] + 0.3e-9}]
    set sck_start [dict get $options sck_start]
    set run_end [expr {$sck_start + 49*20e-9}]
    set edges [divout_edges $periods [dict get $options divout_stop]]

    set fine {}
    foreach edge $code_edges level {0 1.8 0 1.8} {
        lappend fine [expr {[ref_edge $edge] + 0.3e-9}] $level
    }
    if {[dict get $options fine_moves]} {
        set fine_text [levels [concat 0 1.8 $fine]]
    } else {
        set fine_text "0 1.8"
    }
    set done_text "0 0"
    if {[dict get $options done_rises]} {
        set done_text [levels [list 0 0 $done 1.8]]
    }
    set sdo_text [levels [sdo_changes [dict get $options counts] $done $sck_start [dict get $options mid_bit]]]

    return [string map [list MEASURE [file join $root bench test_mode_measure.spice] \
        SCK_START [format %.6g $sck_start] RUN_END [format %.6g $run_end] \
        DIVOUT_PWL [divout_pwl $edges] FTH0_PWL $fine_text \
        DONE_PWL $done_text SDO_PWL $sdo_text] $template]
}

# defaults: carriers near 41, 40, 34 and 33 counts, read correctly
set periods {12.2e-9 12.2e-9 12.5e-9 14.7e-9 15.1e-9}
set known [expected_edges [divout_edges $periods 6e-6]]
set defaults [dict create periods $periods counts $known sck_start 3.85e-6 \
    divout_stop 6e-6 fine_moves 1 done_rises 1 mid_bit 0]

proc run_case {name options} {
    global work
    set path [file join $work $name.sp]
    write_file $path [deck_text $options]
    return [run_ngspice $path]
}

proc check {name changes expect absent} {
    global defaults
    if {[catch {run_case $name [dict merge $defaults $changes]} figures]} {
        result $name 0 $figures
        return
    }
    check_figures $name $figures $expect $absent
}

# an input that is missing may stop ngspice or leave the figures out, but
# must never print them
proc check_missing {name changes} {
    global defaults
    if {[catch {run_case $name [dict merge $defaults $changes]} figures]} {
        result $name 1
        return
    }
    check_figures $name $figures {} {count_error_max count_0_0 edges_0_0}
}

# ----------------------------------------------------------------------------
# Known counts
# ----------------------------------------------------------------------------
# the window counts differ from code to code, so a window in the wrong
# place, or both DIVOUT edges counted, shows
if {$known ne {41 40 34 33}} {
    result test_mode_known_edges 0 "stand-in gives $known edges, expected 41 40 34 33"
} else {
    result test_mode_known_edges 1
}
lassign $known e0 e1 e2 e3
check test_mode_exact {} [list count_error_max 0 0 count_0_0 $e0 0 count_0_63 $e1 0 \
    count_15_0 $e2 0 count_15_63 $e3 0 edges_0_0 $e0 0 edges_0_63 $e1 0 \
    edges_15_0 $e2 0 edges_15_63 $e3 0] {}
check test_mode_one_off [list counts [list [expr {$e0 + 1}] $e1 [expr {$e2 - 1}] $e3]] \
    {count_error_max 1 0} {}

# the worst difference, in both orders and of either sign
check test_mode_worst_first [list counts [list [expr {$e0 + 3}] $e1 $e2 [expr {$e3 - 1}]]] \
    {count_error_max 3 0} {}
check test_mode_worst_last [list counts [list [expr {$e0 - 1}] $e1 $e2 [expr {$e3 + 3}]]] \
    {count_error_max 3 0} {}
check test_mode_doubled [list counts [lmap count $known {expr {2*$count}}]] \
    [list count_error_max $e0 0] {}

# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------
check_missing test_mode_no_done {done_rises 0}
check_missing test_mode_clock_early {sck_start 3.5e-6}
check_missing test_mode_divout_stops {divout_stop 3.2e-6}
check_missing test_mode_no_code_steps {fine_moves 0}
check_missing test_mode_sdo_between {mid_bit 17}

finish
