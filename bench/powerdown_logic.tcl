# ============================================================================
# powerdown_logic.tcl  Cell check and current sum of the power-down bench
# ============================================================================

# Every kit cell that the routed netlist instantiates must be among the
# cells that signoff supplies (the bench's cell list in signoff/haudo.toml).
proc check_logic_cells {logic netlist} {
    foreach path [list $logic $netlist] {
        if {![file readable $path]} {
            return -code error "$path is missing (make pnr builds the logic netlist)"
        }
    }
    set supplied {}
    foreach line [split [read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            dict set supplied [string tolower $name] 1
        }
    }
    set used {}
    foreach line [split [read_file $logic] \n] {
        if {[regexp -nocase {^x\S*\s.*\s(sky130_fd_sc_hd__\S+)\s*$} $line -> cell]} {
            dict set used [string tolower $cell] 1
        }
    }
    if {[dict size $used] == 0} {
        return -code error "$logic instantiates no kit cell"
    }
    set missing {}
    foreach cell [lsort [dict keys $used]] {
        if {![dict exists $supplied $cell]} {
            lappend missing $cell
        }
    }
    if {[llength $missing] > 0} {
        return -code error "cells not supplied, add them to the powerdown bench's cell list: [join $missing]"
    }
}

# i_total_ua from the two runs' figures, each of which must be a current
proc total_current {macro logic} {
    foreach {figures key} [list $macro i_macro_ua $logic i_logic_ua] {
        if {![dict exists $figures $key]} {
            return -code error "$key was not printed"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value] || $value < 0} {
            return -code error "$key = $value is not a current"
        }
        set current($key) $value
    }
    return [list i_macro_ua $current(i_macro_ua) i_logic_ua $current(i_logic_ua) \
        i_total_ua [expr {$current(i_macro_ua) + $current(i_logic_ua)}]]
}
