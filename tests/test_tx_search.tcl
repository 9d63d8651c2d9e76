#!/usr/bin/env tclsh
# ============================================================================
# test_tx_search.tcl  tx code search on a code-to-frequency stand-in
# ============================================================================
# bench/tx.tcl runs with the macro replaced by a stand-in whose slope and
# coarse step differ from the search's first guess, so the secant has to
# work. A stand-in that cannot reach 2.44 GHz must leave a void run.

source [file join [file dirname [info script]] lib.tcl]
work_folder search

proc run_case {name f_top {grow 5n} {process tt}} {
    global work root env
    set dir [file join $work $name]
    file mkdir $dir
    write_file [file join $dir header.spice] ".param vdd=1.8 vpa=0.7\n.param f_top = $f_top f_unit = 0.70e6 lsb = 40 div_n = 32\n.param grow = $grow slope = 0 dip = 0 dip_at = 0\n"
    write_file [file join $dir cells.spice] "* no cells\n"
    set env(SIGNOFF_HEADER) [file join $dir header.spice]
    set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set env(SIGNOFF_DIR) $dir
    set env(SIGNOFF_PROCESS) $process
    set env(TX_TOP) [file join $root tests cases vco_stub.spice]
    if {[catch {exec tclsh [file join $root bench tx.tcl] 2>@1} output]} {
        return -code error "tx.tcl failed: [string range $output end-300 end]"
    }
    return $output
}

# the window starts of the runs a case left in its folder
proc window_starts {name} {
    global work
    set starts {}
    foreach deck [glob -nocomplain -directory [file join $work $name] run_*.sp] {
        lappend starts [lindex [split [file rootname [file tail $deck]] _] end]
    }
    return [lsort -unique $starts]
}

# reachable: 2.44 GHz lies at index (2.70 - 2.44)/0.70e-3, about 371
if {[catch {run_case search_reachable 2.70e9} output]} {
    result search_reachable 0 $output
} else {
    set figures [figures_of $output]
    if {![dict exists $figures f_ghz]} {
        result search_reachable 0 "no frequency printed"
    } elseif {abs([dict get $figures f_ghz] - 2.44) > 0.003} {
        result search_reachable 0 "ended at [dict get $figures f_ghz] GHz"
    } elseif {![dict exists $figures pout_dbm] || ![dict exists $figures div_ratio]} {
        result search_reachable 0 "figures missing: [dict keys $figures]"
    } else {
        result search_reachable 1
    }
}

# unreachable: the stand-in tops out at 2.30 GHz
if {[catch {run_case search_unreachable 2.30e9} output]} {
    result search_unreachable 0 $output
} elseif {[dict size [figures_of $output]] > 0} {
    result search_unreachable 0 "printed [dict keys [figures_of $output]] off frequency"
} else {
    result search_unreachable 1
}

# At the typical process the window opens at 80 ns. An envelope that grows
# with 25 ns still moves 3.7% over 75 to 110 ns and 0.5% over 125 to
# 160 ns, so the search must move its window and still print; one that
# grows with 5 ns keeps the early window. The slow process starts late.
proc check_windows {name f_top grow process starts moved} {
    if {[catch {run_case $name $f_top $grow $process} output]} {
        result $name 0 $output
        return
    }
    set figures [figures_of $output]
    set found [window_starts $name]
    set said [string match "*window moved to 130 ns*" $output]
    if {![dict exists $figures f_ghz] || abs([dict get $figures f_ghz] - 2.44) > 0.003} {
        result $name 0 "no figures at 2.44 GHz: $figures"
    } elseif {$found ne $starts} {
        result $name 0 "runs at window starts $found, not $starts"
    } elseif {$said != $moved} {
        result $name 0 "window move reported $said, expected $moved"
    } else {
        result $name 1
    }
}
check_windows search_early_window 2.70e9 5n  tt {80}     0
check_windows search_late_window  2.70e9 25n tt {130 80} 1
check_windows search_slow_process 2.70e9 5n  ss {130}    0

# a missing environment must stop the bench, never print
foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS} {
    unset -nocomplain env($variable)
}
if {[catch {exec tclsh [file join $root bench tx.tcl] 2>@1} output]} {
    result search_no_environment 1
} else {
    result search_no_environment 0 "tx.tcl ran without SIGNOFF_DIR: $output"
}

finish
