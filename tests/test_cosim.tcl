#!/usr/bin/env tclsh
# ============================================================================
# test_cosim.tcl  Macro pins to bank lines through d_cosim
# ============================================================================
# Runs the real top level with stand-in blocks at three fine codes and
# checks every line that reaches the analog side. COARSE 0101 and TRIM 100
# are unsymmetric, so a reversed or shifted bus shows.

source [file join [file dirname [info script]] lib.tcl]

set vvp [file join $root build rtl haudo_ctrl.vvp]
if {![file exists $vvp]} {
    result cosim_build 0 "missing $vvp (make rtl)"
    exit 1
}

work_folder cosim
file copy -force [file join $root bench haudo_rf_loads.spice] $work

# top level with the project root filled in, as signoff does for decks
write_file [file join $work haudo.spice] \
    [string map [list {$ROOT} $root] [read_file [file join $root spice haudo.spice]]]
set deck [read_file [file join $root tests cases cosim_levels.sp]]

foreach code {0 37 63} {
    set name cosim_fine_$code
    set text [regsub {fine_code=\d+} $deck "fine_code=$code"]
    write_file [file join $work levels_$code.sp] $text
    file delete -force [file join $work levels.txt]
    if {[catch {exec sh -c "cd $work && ngspice -b levels_$code.sp > log_$code.txt 2>&1"} message]} {
        result $name 0 "ngspice failed: $message"
        continue
    }
    if {![file exists [file join $work levels.txt]]} {
        result $name 0 "no levels written"
        continue
    }
    set rows [split [string trim [read_file [file join $work levels.txt]]] \n]
    set values [lrange [lindex $rows end] 1 end]
    if {[llength $values] != 71} {
        result $name 0 "expected 71 lines, read [llength $values]"
        continue
    }
    set bits {}
    foreach value $values {
        if {$value > 1.6} {
            lappend bits 1
        } elseif {$value < 0.2} {
            lappend bits 0
        } else {
            lappend bits x
        }
    }

    # en_rf, coarse3..0, trim2..0, fth0..62
    set expect [list 1 0 1 0 1 1 0 0]
    for {set unit 0} {$unit < 63} {incr unit} {
        lappend expect [expr {$code > $unit}]
    }
    if {$bits eq $expect} {
        result $name 1
    } else {
        set first [lsearch -exact [lmap a $bits b $expect {expr {$a eq $b}}] 0]
        result $name 0 "line $first reads [lindex $bits $first], expected [lindex $expect $first]"
    }
}

finish
