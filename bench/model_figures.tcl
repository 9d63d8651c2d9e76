# ============================================================================
# model_figures.tcl  Fine-step, overlap and agreement figures of a sweep
# ============================================================================

# sweep output lines 'code C F GHZ' into a dict keyed C,F; every one of the
# 16 x 64 codes must be there exactly once
proc read_sweep {text} {
    set table {}
    foreach line [split $text \n] {
        if {![string match "code *" $line]} {
            continue
        }
        if {[llength $line] != 4} {
            return -code error "sweep line not 'code C F GHZ': $line"
        }
        lassign $line -> coarse fine ghz
        if {![string is integer -strict $coarse] || ![string is integer -strict $fine]
                || ![string is double -strict $ghz] || $ghz <= 0} {
            return -code error "sweep line not 'code C F GHZ': $line"
        }
        if {[dict exists $table $coarse,$fine]} {
            return -code error "code ($coarse,$fine) swept twice"
        }
        dict set table $coarse,$fine $ghz
    }
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        for {set fine 0} {$fine < 64} {incr fine} {
            if {![dict exists $table $coarse,$fine]} {
                return -code error "code ($coarse,$fine) missing from the sweep"
            }
        }
    }
    return $table
}

# A fine step is the fall in frequency from one fine code to the next, so
# a reversal is a step of zero or less. The coarse step is taken at every
# fine code and its largest value counts.
proc fine_figures {table} {
    set step_min Inf
    set step_max -Inf
    set reversals 0
    set span_min Inf
    set coarse_step_max -Inf
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        for {set fine 0} {$fine < 63} {incr fine} {
            set step [expr {1e3*([dict get $table $coarse,$fine]
                                 - [dict get $table $coarse,[expr {$fine + 1}]])}]
            set step_min [expr {min($step_min, $step)}]
            set step_max [expr {max($step_max, $step)}]
            if {$step <= 0} {
                incr reversals
            }
        }
        set span [expr {1e3*([dict get $table $coarse,0] - [dict get $table $coarse,63])}]
        set span_min [expr {min($span_min, $span)}]
        if {$coarse < 15} {
            for {set fine 0} {$fine < 64} {incr fine} {
                set coarse_step [expr {1e3*([dict get $table $coarse,$fine]
                                            - [dict get $table [expr {$coarse + 1}],$fine])}]
                set coarse_step_max [expr {max($coarse_step_max, $coarse_step)}]
            }
        }
    }
    if {$coarse_step_max <= 0} {
        return -code error "coarse steps do not lower the frequency"
    }
    return [dict create \
        fine_step_min_mhz $step_min \
        fine_step_max_mhz $step_max \
        fine_reversals $reversals \
        fine_span_over_coarse_step [expr {$span_min/$coarse_step_max}]]
}

proc mid_error_pct {f_model f_transistor} {
    if {![string is double -strict $f_model] || ![string is double -strict $f_transistor]
            || $f_transistor <= 0} {
        return -code error "mid-code frequencies not numbers: $f_model, $f_transistor"
    }
    return [expr {100.0*abs($f_model - $f_transistor)/$f_transistor}]
}
