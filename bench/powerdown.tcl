#!/usr/bin/env tclsh
# ============================================================================
# powerdown.tcl  Power-down current of the macro and its routed logic
# ============================================================================
# A signoff command bench. The analog blocks with the logic in d_cosim
# (bench/powerdown.sp) and the routed haudo_ctrl netlist on its own
# (bench/powerdown_logic.sp) run as two ngspice processes side by side.
# In one transient the logic's 772 cells would cost about 0.4 s of CPU at
# every time point of the analog run, over 20 CPU minutes at ff_hot.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench macro_run.tcl]
source [file join $root bench powerdown_logic.tcl]

set logic [expr {[info exists env(PD_LOGIC)] ? $env(PD_LOGIC) : [file join $root build pnr haudo_ctrl.spice]}]
if {[catch {check_logic_cells $logic $env(SIGNOFF_NETLIST)} message]} {
    puts stderr "powerdown: $message"
    exit 1
}

# ---------------------------------------------------------------- decks
set decks {}
foreach {name template extra} [list \
        macro bench/powerdown.sp [list TOP $top ROOT $root] \
        logic bench/powerdown_logic.sp [list LOGIC $logic]] {
    set text [string map [concat [list MODELS $env(SIGNOFF_HEADER) CELLS $env(SIGNOFF_NETLIST)] $extra] \
        [read_file [file join $root $template]]]
    write_file [file join $work pd_$name.sp] $text
    lappend decks $name
}

# ---------------------------------------------------------------- runs
if {[catch {run_side_by_side $work [lmap name $decks {string cat pd_ $name}]} outputs]} {
    puts stderr "powerdown: $outputs"
    exit 1
}
set currents {}
foreach name $decks {
    dict set currents $name [figures_of [dict get $outputs pd_$name]]
}

if {[catch {total_current [dict get $currents macro] [dict get $currents logic]} figures]} {
    puts stderr "powerdown: $figures"
    exit 1
}
foreach {key value} $figures {
    puts "$key = $value"
}
