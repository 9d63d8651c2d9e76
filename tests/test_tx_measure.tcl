#!/usr/bin/env tclsh
# ============================================================================
# test_tx_measure.tcl  tx figures on signals with known answers
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]
work_folder txm
set deck [read_file [file join $root tests cases tx_measure_known.sp]]

proc check {name params expect absent} {
    global deck root
    set text [string map [list MEASURE [file join $root bench tx_measure.spice]] $deck]
    check_deck $name $text $params tx_measure_known.sp $expect $absent
}

check txm_known {} {
    f_ghz 2.44 0.001  pout_dbm 10.0 0.01  drain_eff_pct 35.71 0.2
    p_total_mw 29.8 0.1  div_ratio 32.0 0.05  hd2_dbc -40.0 0.5
} {}
check txm_strong_harmonic {hd2_amp 0.1} {hd2_dbc -20.0 0.5 pout_dbm 10.0 0.01} {}
# a third harmonic at -10.5 dBc would add 0.37 dB to a total-power reading
check txm_strong_third {hd3_amp 0.3} {pout_dbm 10.0 0.01 drain_eff_pct 35.71 0.1 hd2_dbc -40.0 0.5} {}
check txm_short_divider {div_half 8} {div_ratio 16.0 0.05} {}
# a carrier that grows 3.6% over the window and the 5 ns before it voids the
# run, and one that grows 0.7% does not (it is then 2.7% above 1 V mid-window)
check txm_growing {growth -1.19e6} {} {f_ghz pout_dbm drain_eff_pct p_total_mw div_ratio hd2_dbc}
check txm_nearly_settled {growth -0.24e6} {pout_dbm 10.23 0.01} {}
check txm_no_carrier {carrier 0 hd2_amp 0} {} {f_ghz pout_dbm drain_eff_pct p_total_mw div_ratio hd2_dbc}

finish
