#!/usr/bin/env tclsh
# ============================================================================
# tx.tcl  Code search to 2.44 GHz, then the tx figures
# ============================================================================
# A signoff command bench. Every code is one full run of bench/tx_run.sp
# from EN, in its own ngspice process. A code index counts fine units, with
# lsb_units of them taken as one coarse step; a secant on the measured
# frequency moves it. The figures of the run closest to the target are
# printed, or none when that run is more than 3 MHz away.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench macro_run.tcl]

# ---------------------------------------------------------------- search set-up
set target     2.44e9
set tolerance  2.5e6
set void_limit 3e6
set lsb_units  42
set slope      -0.72e6

# first guess by capacitor corner and temperature, from the codes that
# sign-off runs of the drawn core settled on at 2.44 GHz; a mismatch
# sample starts from its corner's guess and moves up to about 8 MHz
set first_index {
    typ,27   280   typ,-40  273   typ,85   284
    high,-40 116   high,85  122
    low,-40  461   low,85   478
}
set cap  [expr {[info exists env(SIGNOFF_CAP)] ? $env(SIGNOFF_CAP) : "typ"}]
set temp [expr {[info exists env(SIGNOFF_TEMP)] ? round($env(SIGNOFF_TEMP)) : 27}]
if {[dict exists $first_index $cap,$temp]} {
    set index [dict get $first_index $cap,$temp]
} else {
    set index [dict get $first_index typ,27]
}
set index_max  [expr {15*$lsb_units + 63}]
set runs_max   4

# one run at a code index
proc run_index {index} {
    global lsb_units
    set coarse [expr {max(0, min(15, ($index - 10) / $lsb_units))}]
    set fine [expr {max(0, min(63, $index - $coarse*$lsb_units))}]
    return [run_settled $coarse $fine]
}

# ---------------------------------------------------------------- search
set best {}
set best_error 1e30
set previous_index -1
set previous_freq 0
for {set run 0} {$run < $runs_max} {incr run} {
    set figures [run_index $index]
    if {![dict exists $figures f_ghz]} {
        puts "tx: no oscillation at code ([dict get $figures coarse],[dict get $figures fine])"
        break
    }
    set freq [expr {[dict get $figures f_ghz]*1e9}]
    set error [expr {$freq - $target}]
    puts "tx: code ([dict get $figures coarse],[dict get $figures fine]) gives [format %.4f [expr {$freq/1e9}]] GHz"
    if {abs($error) < $best_error} {
        set best $figures
        set best_error [expr {abs($error)}]
    }
    if {abs($error) < $tolerance} {
        break
    }
    if {$previous_index >= 0 && $index != $previous_index} {
        set measured [expr {($freq - $previous_freq)/($index - $previous_index)}]
        if {$measured < 0} {
            set slope $measured
        }
    }
    set previous_index $index
    set previous_freq $freq
    set next [expr {$index + round(-$error/$slope)}]
    set next [expr {max(0, min($index_max, $next))}]
    if {$next == $index} {
        puts "tx: the code range ends at index $index"
        break
    }
    set index $next
}

# ---------------------------------------------------------------- figures
if {$best_error > $void_limit} {
    puts "tx: the search ended [format %.1f [expr {$best_error/1e6}]] MHz from 2.44 GHz, run void"
    exit 0
}
foreach key {f_ghz pout_dbm drain_eff_pct p_total_mw div_ratio hd2_dbc vpa_ripple_mv} {
    if {[dict exists $best $key]} {
        puts "$key = [dict get $best $key]"
    }
}
puts "tx: figures from code ([dict get $best coarse],[dict get $best fine])"
