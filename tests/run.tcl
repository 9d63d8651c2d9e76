#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  Project tests, then the whole sign-off run
# ============================================================================
# Each tests/test_*.tcl prints PASS or FAIL lines and exits non-zero on a
# failure. Cases listed in tests/known_misses stay in and are reported as
# known misses without failing the run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root bench common.tcl]
file mkdir build

set passed 0
set failed 0
set misses {}
if {[file exists tests/known_misses]} {
    set handle [open tests/known_misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

# own tests
foreach script [lsort [glob -nocomplain tests/test_*.tcl]] {
    set status [catch {exec tclsh $script 2>@1} output]
    puts $output
    foreach line [split $output \n] {
        if {[regexp {^PASS (\S+)} $line -> name]} {
            incr passed
        } elseif {[regexp {^FAIL (\S+?):?\s} $line -> name] || [regexp {^FAIL (\S+)$} $line -> name]} {
            if {$name in $misses} {
                puts "known miss: $name"
            } else {
                incr failed
            }
        }
    }
    if {$status && ![regexp -line {^FAIL } $output]} {
        puts "FAIL [file rootname [file tail $script]]: exited with an error and no case line"
        incr failed
    }
}

# ---------------------------------------------------------------- run times
# Every ngspice run is one thread, so a run's wall time from its deck to the
# last line of its log stands for its CPU time.
proc bench_times {name} {
    set times {}
    foreach bench [lsort [glob -nocomplain -type d build/signoff/$name/spec/*]] {
        set first 1e18
        set last 0
        set busy 0.0
        set runs 0
        foreach deck [glob -nocomplain [file join $bench * *.sp]] {
            set log [file rootname $deck].log
            if {![file exists $log]} {
                continue
            }
            set start [file mtime $deck]
            set stop [file mtime $log]
            set first [expr {min($first, $start)}]
            set last [expr {max($last, $stop)}]
            set busy [expr {$busy + $stop - $start}]
            incr runs
        }
        if {$runs > 0} {
            lappend times [format "  %-12s %3d runs  wall %5.1f min  cpu %6.1f min" \
                [file tail $bench] $runs [expr {($last - $first)/60.0}] [expr {$busy/60.0}]]
        }
    }
    return [join $times \n]
}

# ---------------------------------------------------------------- sign-off, whole
# every configuration in signoff/, each whole. They run side by side: the
# drawn core's checks and runs fit in beside the macro's fault runs, which
# keep only three cores busy.
set configs {}
foreach path [lsort [glob signoff/*.toml]] {
    if {![string match *.limits.toml $path]} {
        lappend configs $path
    }
}
set start [clock seconds]
set jobs {}
foreach config $configs {
    set name [file rootname [file tail $config]]
    puts "signoff run $config (output in build/signoff_$name.log)"
    file delete -force build/time_$name.txt
    lappend jobs $config $name [open "|/usr/bin/time -f {wall_seconds %e cpu_seconds %U %S} \
        -o build/time_$name.txt signoff run $config >& build/signoff_$name.log" w]
}
set total_cpu 0.0
foreach {config name channel} $jobs {
    set status [catch {close $channel} message]
    puts "\nsignoff run $config"
    if {[file exists build/signoff_$name.log]} {
        puts [read_file build/signoff_$name.log]
    }
    set wall 0.0
    set cpu 0.0
    if {[file exists build/time_$name.txt] &&
        [regexp {wall_seconds (\S+) cpu_seconds (\S+) (\S+)} [read_file build/time_$name.txt] -> wall user system]} {
        set cpu [expr {$user + $system}]
    } else {
        puts "FAIL time_$name: no CPU time recorded"
        incr failed
    }
    set total_cpu [expr {$total_cpu + $cpu}]
    puts [format "%s: wall %.1f min, cpu %.1f min" $config [expr {$wall/60.0}] [expr {$cpu/60.0}]]
    puts [bench_times $name]
    if {$status} {
        puts "FAIL signoff_$name: $message"
        incr failed
    } else {
        puts "PASS signoff_$name"
        incr passed
    }
}
set total_wall [expr {[clock seconds] - $start}]
puts [format "sign-off in all: wall %.1f min, cpu %.1f min" [expr {$total_wall/60.0}] [expr {$total_cpu/60.0}]]

puts "\nOpen items (signoff/pending):"
set handle [open signoff/pending]
puts [read $handle]
close $handle

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
