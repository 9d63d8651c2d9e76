#!/usr/bin/env tclsh
# ============================================================================
# test_flow.tcl  Report reading of the flow bench
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]
set bench [file join $root bench flow.tcl]
set cases [file join $root tests cases]

proc run_bench {slack route} {
    global bench cases
    set status [catch {exec tclsh $bench [file join $cases $slack] [file join $cases $route] 2>@1} output]
    return [list $status $output]
}

proc check_pass {name slack route expect} {
    lassign [run_bench $slack $route] status output
    if {$status} {
        result $name 0 "bench failed: [string trim $output]"
        return
    }
    check_figures $name [figures_of $output] $expect {}
}

# a report that can't be read must fail and print none of the figures
proc check_fail {name slack route} {
    lassign [run_bench $slack $route] status output
    set figures [figures_of $output]
    if {!$status} {
        result $name 0 "bench passed on a bad report"
    } elseif {[dict size $figures] > 0} {
        result $name 0 "printed [dict keys $figures] from a bad report"
    } else {
        result $name 1
    }
}

# worst of each figure, whichever corner holds it
check_pass flow_slow_worse flow_slack_slow_worse.rpt flow_route_clean.json {
    setup_slack_ns 0.412 1e-4  hold_slack_ns 0.018 1e-4  route_violations 0 0
}
check_pass flow_fast_worse flow_slack_fast_worse.rpt flow_route_violations.json {
    setup_slack_ns -0.075 1e-4  hold_slack_ns -0.042 1e-4  route_violations 3 0
}

# cut and missing reports
check_fail flow_slack_truncated flow_slack_truncated.rpt flow_route_clean.json
check_fail flow_route_truncated flow_slack_slow_worse.rpt flow_route_truncated.json
check_fail flow_slack_missing  flow_slack_absent.rpt flow_route_clean.json
check_fail flow_route_missing  flow_slack_slow_worse.rpt flow_route_absent.json

finish
