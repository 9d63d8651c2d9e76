# ============================================================================
# macro_run.tcl  One whole-macro run at one bank code, for command benches
# ============================================================================
# Sourced by tx.tcl and pnoise.tcl. Writes the run files into SIGNOFF_DIR
# and provides run_code, which runs bench/tx_run.sp at a code in an ngspice
# process of its own and returns the printed figures. d_cosim cannot
# restart within one ngspice process, so every code needs its own.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench common.tcl]
set work [signoff_work macro_run]

# ---------------------------------------------------------------- run files
set top [write_macro_top $root $work]
if {[info exists env(TX_TOP)]} {
    set top $env(TX_TOP)
}

set template [read_file [file join $root bench tx_run.sp]]

# one run at a code, measured over the 30 ns from start (ns); returns a
# dict of the printed figures, with unsettled 1 when the run was void
# because the amplitude still moved over the window
proc run_code {coarse fine {start 130}} {
    global template work root top env
    set deck [string map [list MODELS $env(SIGNOFF_HEADER) CELLS $env(SIGNOFF_NETLIST) \
        TOP $top ROOT $root COARSE $coarse FINE $fine \
        WSTART ${start}n WSTOP [expr {$start + 30}]n] $template]
    set name [file join $work run_${coarse}_${fine}_${start}]
    write_file $name.sp $deck
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        puts stderr "macro_run: ngspice failed at code ($coarse,$fine): $message"
        exit 1
    }
    set log [read_file $name.log]
    set figures [dict merge [dict create coarse $coarse fine $fine] [figures_of $log]]
    if {[string match "*tx: amplitude moved by*run void*" $log]} {
        dict set figures unsettled 1
    }
    return $figures
}

# ---------------------------------------------------------------- settled window
# The window opens at 80 ns, over 35 ns after the slowest start-up of the
# typical and fast corners (t90 45 ns at ss_cold in the sign-off run), and
# at 130 ns for the slow process, which starts latest at 85 C. A run that
# is still settling at 80 ns is repeated from 130 ns, which then holds for
# the rest of the bench. A run costs about 2 s of CPU per simulated ns.
set late_start 130
set process [expr {[info exists env(SIGNOFF_PROCESS)] ? $env(SIGNOFF_PROCESS) : "ss"}]
set window_start [expr {$process in {tt ff} ? 80 : $late_start}]

proc run_settled {coarse fine} {
    global window_start late_start
    set figures [run_code $coarse $fine $window_start]
    if {[dict exists $figures unsettled] && $window_start < $late_start} {
        puts "macro_run: still settling at $window_start ns, window moved to $late_start ns"
        set window_start $late_start
        set figures [run_code $coarse $fine $window_start]
    }
    return $figures
}
