#!/usr/bin/env tclsh
# ============================================================================
# test_core_measure.tcl  Core bench frequency on a known carrier
# ============================================================================
# The real core deck runs with its blocks replaced by a carrier of known
# frequency and envelope.
source [file join [file dirname [info script]] lib.tcl]
work_folder core
set deck [read_file [file join $root bench core.sp]]

proc check {name params expect absent} {
    global deck root
    set stub [file join $root tests cases core_stub.spice]
    set extra [param_lines {f_osc 2.55e9 amp 0.5 grow 1p} $params]
    set map [list \
        {.include $ROOT/spice/haudo_transformer.spice} ".include $stub\n.param vdd=1.8 vpa=0.7\n$extra" \
        {.include $ROOT/spice/haudo_fine_bank.spice} "" \
        {.include $ROOT/spice/haudo_bias.spice} "" \
        {.include $ROOT/spice/haudo_decap.spice} "" \
        {.include $ROOT/spice/haudo_buffer.spice} ""]
    set text [string map $map $deck]
    set text [string map [list {$ROOT} $root] $text]
    check_deck $name $text {} core.sp $expect $absent
}

check core_known       {}                {f_high_ghz 2.550 0.001 amplitude_drift_pct 0 0.1} {}
check core_low_in_band {f_osc 2.05e9}    {f_high_ghz 2.050 0.001} {}
# growth with a 60 ns time constant moves the amplitude by 7.62% between
# the ends of the first and last stretches (99.3 and 125.1 ns)
check core_still_growing {grow 60n}      {amplitude_drift_pct 7.62 0.3} {f_high_ghz}
# the upper tank mode and a carrier below the band are not the top edge
check core_upper_mode  {f_osc 6.1e9}     {} {f_high_ghz}
check core_below_mode  {f_osc 1.9e9}     {} {f_high_ghz}
# the start kicks alone
check core_no_carrier  {amp 0}           {} {f_high_ghz}

finish
