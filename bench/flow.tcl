# ============================================================================
# flow.tcl  Slack and routing figures from the haudo_ctrl flow
# ============================================================================
# Usage: tclsh bench/flow.tcl ?SLACK_REPORT ROUTE_METRICS?
# Reads the reports that make pnr leaves in build/pnr. Nothing is printed
# unless both reports are whole.
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench common.tcl]

set slack_report  [file join $root build pnr haudo_ctrl_slack.rpt]
set route_metrics [file join $root build pnr haudo_ctrl_route.json]
if {[llength $argv] == 2} {
    lassign $argv slack_report route_metrics
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh bench/flow.tcl ?SLACK_REPORT ROUTE_METRICS?"
    exit 2
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ---------------------------------------------------------------- slack
# one line for each corner, then the closing line
proc read_slack {path} {
    if {![file readable $path]} {
        fail "no slack report $path (run make pnr)"
    }
    set corners {}
    set closed 0
    foreach line [split [read_file $path] \n] {
        if {$closed && [string trim $line] ne ""} {
            fail "text after the closing line of $path"
        }
        if {[regexp {^corner\s+(\S+)\s+setup_ns\s+(\S+)\s+hold_ns\s+(\S+)\s*$} $line -> corner setup hold]} {
            foreach value [list $setup $hold] {
                if {![string is double -strict $value] || abs($value) > 1e6} {
                    fail "corner $corner has no finite slack in $path"
                }
            }
            if {[dict exists $corners $corner]} {
                fail "corner $corner twice in $path"
            }
            dict set corners $corner [list $setup $hold]
        } elseif {$line eq "end of slack report"} {
            set closed 1
        } elseif {[string match corner* $line]} {
            fail "unreadable line in $path: $line"
        }
    }
    if {!$closed} {
        fail "$path ends before its closing line"
    }
    foreach corner {slow fast} {
        if {![dict exists $corners $corner]} {
            fail "no $corner corner in $path"
        }
    }
    return $corners
}

# ---------------------------------------------------------------- routing
# the detailed router's own count, from the metrics of the routing step
proc read_violations {path} {
    if {![file readable $path]} {
        fail "no routing metrics $path (run make pnr)"
    }
    if {[catch {json::json2dict [read_file $path]} metrics]} {
        fail "routing metrics $path unreadable: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        fail "no $key in $path"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        fail "$key is '$count' in $path"
    }
    return $count
}

set corners    [read_slack $slack_report]
set violations [read_violations $route_metrics]

set setup_worst {}
set hold_worst  {}
dict for {corner slacks} $corners {
    lassign $slacks setup hold
    lappend setup_worst $setup
    lappend hold_worst  $hold
}
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup_worst]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold_worst]]
puts "route_violations = $violations"
