#!/usr/bin/env tclsh
# ============================================================================
# vpa_sweep.tcl  Output power and efficiency against VPA, three corners
# ============================================================================
# Generator of doc/plots/vpa_sweep.png (make plots). Runs the tx bench
# through signoff at VPA 0.6, 0.7 and 0.8 V at each corner and its own
# temperature, with the drawn core extracted, about 90 CPU minutes on three
# cores. With --plot-only it plots the runs already in build/plots/vpa.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root bench common.tcl]
set out [file join $root build plots vpa]
set corners {tt 27 ss_cold -40 ff_hot 85}

# ---------------------------------------------------------------- runs
if {[lindex $argv 0] ne "--plot-only"} {
    file mkdir $out
    set jobs {}
    foreach {corner temp} $corners {
        lappend jobs [open "| signoff sim signoff/haudo.toml tx --corner $corner --at temp=$temp --at vpa=0.6,0.7,0.8 --samples 0 -j 1 --out [file join $out $corner] > [file join $out $corner.log] 2>@1"]
    }
    foreach job $jobs {
        if {[catch {close $job} message]} {
            puts stderr "vpa_sweep: a tx run failed: $message"
            exit 1
        }
    }
}

# ---------------------------------------------------------------- figures
# values.csv rows: row, where ("tt temp=27.0 vpa=0.6"), value, unit, netlist
set data [file join $out vpa_sweep.dat]
set text ""
foreach {corner temp} $corners {
    set table [file join $out $corner spec values.csv]
    if {![file exists $table]} {
        puts stderr "vpa_sweep: no results for $corner in $table"
        exit 1
    }
    set points {}
    foreach line [lrange [split [string trim [read_file $table]] \n] 1 end] {
        lassign [split $line ,] row where value
        if {![regexp {vpa=([0-9.]+)} $where -> vpa]} {
            puts stderr "vpa_sweep: no VPA in '$where'"
            exit 1
        }
        if {$row in {pout drain_efficiency}} {
            dict set points $vpa $row $value
        }
    }
    append text "# $corner, $temp C\n"
    foreach vpa [lsort -real [dict keys $points]] {
        foreach row {pout drain_efficiency} {
            if {![dict exists $points $vpa $row]} {
                puts stderr "vpa_sweep: $row missing at $corner, VPA $vpa"
                exit 1
            }
        }
        append text "$vpa [dict get $points $vpa pout] [dict get $points $vpa drain_efficiency]\n"
    }
    append text "\n\n"
}
write_file $data $text

# ---------------------------------------------------------------- plot
set script "set terminal pngcairo size 640,400 font 'sans,10'
set output '[file join $root doc plots vpa_sweep.png]'
set grid
set key bottom right
set title 'Output power and drain efficiency at 2.44 GHz, core extracted'
set xlabel 'VPA (V)'
set ylabel 'output power (dBm)'
set y2label 'drain efficiency (%)'
set ytics nomirror
set y2tics
set xrange \[0.58:0.82\]
plot '$data' index 0 using 1:2 with linespoints lw 2 lc 1 pt 7 title 'Pout tt 27 C', \\
     '$data' index 1 using 1:2 with linespoints lw 2 lc 2 pt 7 title 'Pout ss\\_cold -40 C', \\
     '$data' index 2 using 1:2 with linespoints lw 2 lc 3 pt 7 title 'Pout ff\\_hot 85 C', \\
     '$data' index 0 using 1:3 axes x1y2 with linespoints dt 2 lc 1 pt 5 title 'efficiency tt', \\
     '$data' index 1 using 1:3 axes x1y2 with linespoints dt 2 lc 2 pt 5 title 'efficiency ss\\_cold', \\
     '$data' index 2 using 1:3 axes x1y2 with linespoints dt 2 lc 3 pt 5 title 'efficiency ff\\_hot'
"
write_file [file join $out vpa_sweep.gp] $script
exec gnuplot [file join $out vpa_sweep.gp]
puts "vpa_sweep: doc/plots/vpa_sweep.png written"
