#!/usr/bin/env tclsh
# ============================================================================
# test_bias_measure.tcl  Bias bench figures on known tables and waveforms
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]
work_folder biasm

# run a case deck with its measure file, some parameters changed
proc check {name origin measure params expect absent {map {}}} {
    global root
    set text [read_file [file join $root tests cases $origin]]
    set text [string map [concat $map [list MEASURE [file join $root bench $measure]]] $text]
    check_deck $name $text $params $origin $expect $absent
}

# eight currents in place of TABLE, or none to drop the table line
proc check_table {name table expect absent} {
    if {$table eq "none"} {
        set map [list "compose trim_current values TABLE" ""]
    } else {
        set map [list TABLE $table]
    }
    check $name trim_table.sp trim_measure.spice {} $expect $absent $map
}

# ----------------------------------------------------------------------------
# Trim table
# ----------------------------------------------------------------------------
# code 0 over code 4 is 20/33, code 7 over code 4 is 50/33
check_table trim_monotonic {20e-6 22e-6 24e-6 27e-6 33e-6 37e-6 40e-6 50e-6} {
    trim_low_ratio 0.6061 0.001  trim_high_ratio 1.5152 0.001  trim_reversals 0 0
} {}
check_table trim_one_reversal {20e-6 22e-6 28e-6 27e-6 33e-6 37e-6 40e-6 50e-6} {
    trim_low_ratio 0.6061 0.001  trim_reversals 1 0
} {}
# reversals at the first and the last step
check_table trim_end_reversals {22e-6 20e-6 24e-6 27e-6 33e-6 37e-6 50e-6 40e-6} {
    trim_reversals 2 0  trim_high_ratio 1.2121 0.001
} {}
check_table trim_flat_step {20e-6 22e-6 24e-6 27e-6 33e-6 33e-6 40e-6 50e-6} {
    trim_reversals 1 0
} {}
check_table trim_short_table {20e-6 22e-6 24e-6 27e-6 33e-6 37e-6 40e-6} {} \
    {trim_low_ratio trim_high_ratio trim_reversals}
check_table trim_failed_code {20e-6 22e-6 24e-6 -1 33e-6 37e-6 40e-6 50e-6} {} \
    {trim_low_ratio trim_high_ratio trim_reversals}
check_table trim_no_table none {} {trim_low_ratio trim_high_ratio trim_reversals}

# ----------------------------------------------------------------------------
# VGB settling
# ----------------------------------------------------------------------------
check vgb_from_below  vgb_settle.sp vgb_measure.spice {}                     {t_vgb_ns 69.08 0.5}  {}
check vgb_from_above  vgb_settle.sp vgb_measure.spice {start 1.3}            {t_vgb_ns 69.08 0.5}  {}
check vgb_slower      vgb_settle.sp vgb_measure.spice {tau 30n}              {t_vgb_ns 138.16 0.5} {}
check vgb_late_dip    vgb_settle.sp vgb_measure.spice {bump -0.02}           {t_vgb_ns 151.33 0.5} {}
check vgb_late_rise   vgb_settle.sp vgb_measure.spice {start 1.3 bump 0.02}  {t_vgb_ns 151.33 0.5} {}
# 1% is reached 276 ns after EN, inside the final windows
check vgb_too_slow    vgb_settle.sp vgb_measure.spice {tau 60n}              {} {t_vgb_ns}
check vgb_drifting    vgb_settle.sp vgb_measure.spice {drift 1e5}            {} {t_vgb_ns}
check vgb_enable_low  vgb_settle.sp vgb_measure.spice {en_high 0}            {} {t_vgb_ns}
# the figure takes the name that the deck gives it, and none without one
check vgb_named       vgb_settle.sp vgb_measure.spice {} {t_vgb_state2_ns 69.08 0.5} {t_vgb_ns} \
    [list "set vgb_label = t_vgb_ns" "set vgb_label = t_vgb_state2_ns"]
check vgb_no_label    vgb_settle.sp vgb_measure.spice {} {} {t_vgb_ns} \
    [list "set vgb_label = t_vgb_ns" ""]

# ----------------------------------------------------------------------------
# VPA ring-back
# ----------------------------------------------------------------------------
check vpa_ring_first   vpa_step.sp ring_measure.spice {}                      {vpa_dip_mv 40 0.1 vpa_ring_pct 12.5 0.2} {}
check vpa_ring_second  vpa_step.sp ring_measure.spice {over 0.002 over2 0.005} {vpa_dip_mv 40 0.1 vpa_ring_pct 12.5 0.2} {}
check vpa_ring_smaller vpa_step.sp ring_measure.spice {over 0.002 over2 0.003} {vpa_ring_pct 7.5 0.2} {}
check vpa_no_ring      vpa_step.sp ring_measure.spice {over 0 over2 0}         {vpa_ring_pct 0 0.05} {}
check vpa_no_step      vpa_step.sp ring_measure.spice {dip 0 drop 0 over 0 over2 0} {} {vpa_dip_mv vpa_ring_pct}
check vpa_drifting     vpa_step.sp ring_measure.spice {drift 0.02}             {} {vpa_dip_mv vpa_ring_pct}

finish
