#!/usr/bin/env tclsh
# ============================================================================
# test_tx_search.tcl  tx code search on a code-to-frequency stand-in
# ============================================================================
# bench/tx.tcl runs with the macro replaced by a stand-in whose slope and
# coarse step differ from the search's first guess, so the secant has to
# work. A stand-in that cannot reach 2.44 GHz must leave a void run.

source [file join [file dirname [info script]] lib.tcl]
work_folder search

proc run_case {name f_top} {
    global work root env
    set dir [file join $work $name]
    file mkdir $dir
    write_file [file join $dir header.spice] ".param vdd=1.8 vpa=0.7\n.param f_top = $f_top f_unit = 0.70e6 lsb = 40 div_n = 32\n.param grow = 5n slope = 0 dip = 0 dip_at = 0\n"
    write_file [file join $dir cells.spice] "* no cells\n"
    set env(SIGNOFF_HEADER) [file join $dir header.spice]
    set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set env(SIGNOFF_DIR) $dir
    set env(TX_TOP) [file join $root tests cases vco_stub.spice]
    if {[catch {exec tclsh [file join $root bench tx.tcl] 2>@1} output]} {
        return -code error "tx.tcl failed: [string range $output end-300 end]"
    }
    return [figures_of $output]
}

# reachable: 2.44 GHz lies at index (2.70 - 2.44)/0.70e-3, about 371
if {[catch {run_case search_reachable 2.70e9} figures]} {
    result search_reachable 0 $figures
} elseif {![dict exists $figures f_ghz]} {
    result search_reachable 0 "no frequency printed"
} elseif {abs([dict get $figures f_ghz] - 2.44) > 0.003} {
    result search_reachable 0 "ended at [dict get $figures f_ghz] GHz"
} elseif {![dict exists $figures pout_dbm] || ![dict exists $figures div_ratio]} {
    result search_reachable 0 "figures missing: [dict keys $figures]"
} else {
    result search_reachable 1
}

# unreachable: the stand-in tops out at 2.30 GHz
if {[catch {run_case search_unreachable 2.30e9} figures]} {
    result search_unreachable 0 $figures
} elseif {[dict size $figures] > 0} {
    result search_unreachable 0 "printed [dict keys $figures] off frequency"
} else {
    result search_unreachable 1
}

# a missing environment must stop the bench, never print
foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    unset -nocomplain env($variable)
}
if {[catch {exec tclsh [file join $root bench tx.tcl] 2>@1} output]} {
    result search_no_environment 1
} else {
    result search_no_environment 0 "tx.tcl ran without SIGNOFF_DIR: $output"
}

finish
