#!/usr/bin/env tclsh
# ============================================================================
# range_plot.tcl  Frequency against bank code from doc/range_sweep.csv
# ============================================================================
# Generator of doc/plots/range_sweep.png. It reads only the CSV, so the plot
# can be remade without the runs of make range-sweep.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench common.tcl]
set table [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root doc range_sweep.csv]}]
set image [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc plots range_sweep.png]}]

proc fail {message} {
    puts stderr "range_plot: $message"
    exit 1
}

if {![file exists $table]} {
    fail "no table at $table"
}

# ---------------------------------------------------------------- table
set corners {tt ss_cold ff_hot}
set header "corner,coarse,fine,f_model_ghz,f_transistor_ghz,difference_pct"
set seen_header 0
set void 0
foreach corner $corners {
    set model($corner) ""
}
set measured ""
set difference ""
foreach line [split [read_file $table] \n] {
    if {$line eq "" || [string match "#*" $line]} {
        continue
    }
    if {!$seen_header} {
        if {$line ne $header} {
            fail "first row is not the header: $line"
        }
        set seen_header 1
        continue
    }
    set fields [split $line ,]
    lassign $fields corner coarse fine f_model f_transistor pct
    if {[llength $fields] != 6 || $corner ni $corners
            || ![string is integer -strict $coarse] || ![string is integer -strict $fine]
            || ![string is double -strict $f_model]} {
        fail "row not understood: $line"
    }
    set index [expr {64*$coarse + $fine}]
    append model($corner) "$index $f_model\n"
    if {$f_transistor eq "void"} {
        incr void
    } elseif {$f_transistor ne "" && $f_transistor ne "failed"} {
        if {![string is double -strict $f_transistor] || ![string is double -strict $pct]} {
            fail "row not understood: $line"
        }
        append measured "$index $f_transistor\n"
        append difference "$index $pct\n"
    }
}
foreach corner $corners {
    if {[llength [split [string trim $model($corner)] \n]] != 1024} {
        fail "the $corner model rows are not the 1024 codes"
    }
}
if {$measured eq ""} {
    fail "no transistor frequency in the table"
}

# ---------------------------------------------------------------- plot
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] haudo_range_plot_[pid]]
file mkdir $work
set text ""
foreach corner $corners {
    append text $model($corner) "\n\n"
}
append text $measured "\n\n" $difference
write_file [file join $work range.dat] $text

set note [expr {$void ? ", $void void" : ""}]
set data [file join $work range.dat]
set script "set terminal pngcairo size 640,400 font 'sans,9'
set output '$image'
set multiplot
set grid
set xrange \[0:1023\]
set xtics 128
set lmargin 10
set rmargin 3

set origin 0,0.34
set size 1,0.66
set title 'Carrier against bank code: model at each corner, extracted core at tt$note'
set format x ''
set ylabel 'frequency (GHz)'
set key bottom left
plot '$data' index 0 using 1:2 with lines lw 1.5 lc 1 title 'model tt', \\
     '$data' index 1 using 1:2 with lines lw 1.5 lc 2 title 'model ss\\_cold', \\
     '$data' index 2 using 1:2 with lines lw 1.5 lc 3 title 'model ff\\_hot', \\
     '$data' index 3 using 1:2 with points pt 7 ps 0.5 lc 8 title 'transistors tt'

set origin 0,0
set size 1,0.36
unset title
set format x '%g'
set xlabel 'code index (64 coarse + fine)'
set ylabel 'model - transistors (%)'
set autoscale y
unset key
plot '$data' index 4 using 1:2 with points pt 7 ps 0.5 lc 8, 0 with lines lc 0 dt 2
unset multiplot
"
write_file [file join $work range.gp] $script
set status [catch {exec gnuplot [file join $work range.gp] 2>@1} message]
file delete -force $work
if {$status} {
    fail "gnuplot failed: $message"
}
puts "range_plot: [file tail $image] written"
