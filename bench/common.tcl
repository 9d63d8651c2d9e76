# ============================================================================
# common.tcl  File and figure helpers of the Tcl benches and tests
# ============================================================================

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# lines of the form 'name = number' in a run's output
proc figures_of {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# ---------------------------------------------------------------- command benches
# the run folder of a signoff command bench, which needs the kit header
# and the cell netlist as well
proc signoff_work {bench} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            puts stderr "$bench: $name is not set"
            exit 2
        }
    }
    file mkdir $env(SIGNOFF_DIR)
    return $env(SIGNOFF_DIR)
}

# the macro's two upper levels with the project root filled in
proc write_macro_top {root work} {
    set text ""
    foreach file {spice/haudo_rf.spice spice/haudo.spice} {
        append text [string map [list {$ROOT} $root] [read_file [file join $root $file]]] \n
    }
    set path [file join $work top.spice]
    write_file $path $text
    return $path
}

# NAME.sp decks in work as ngspice processes side by side; each log is
# kept as NAME.log and its messages as NAME.err. Returns the output of
# each, or an error naming the first deck whose process failed or printed
# an ngspice error.
# ngspice's notes go to stderr, which is kept apart, because a note can land
# inside a figure's echo line when both share one pipe.
proc run_side_by_side {work names} {
    foreach name $names {
        set errors($name) [file join $work $name.err]
        file delete $errors($name)
        set channel($name) [open "|ngspice -b [file join $work $name.sp] 2> $errors($name)" r]
    }
    set outputs {}
    set problem ""
    foreach name $names {
        set output [read $channel($name)]
        write_file [file join $work $name.log] $output
        set status [catch {close $channel($name)} message]
        set messages [expr {[file exists $errors($name)] ? [read_file $errors($name)] : ""}]
        if {$status} {
            if {$problem eq ""} {
                set problem "ngspice failed in $name.sp: $message"
            }
        } elseif {[regexp -line {^(Error|ERROR).*$} "$output\n$messages" line] && $problem eq ""} {
            set problem "ngspice error in $name.sp: $line"
        }
        dict set outputs $name $output
    }
    if {$problem ne ""} {
        return -code error $problem
    }
    return $outputs
}
