#!/usr/bin/env tclsh
# ============================================================================
# test_range_edges.tcl  Band edges and division ratio of the range deck
# ============================================================================
# The real range deck runs on a code-to-frequency stand-in. The band edges
# must come out right whichever way the frequency moves with the code, and
# a divider that is not dividing by 32, an amplitude that still moves or a
# window that runs into the next code must void them.
source [file join [file dirname [info script]] lib.tcl]
work_folder range
set deck [read_file [file join $root bench range.sp]]

proc check {name params expect absent} {
    global deck root
    set stub [file join $root tests cases vco_stub.spice]
    set extra [param_lines {lsb 40 div_n 32 grow 1p slope 0 dip 0 dip_at 0} $params]
    set text [string map [list \
        {.include $ROOT/spice/haudo_rf.spice} "" \
        {.include $ROOT/spice/haudo.spice} ".include $stub\n.param vdd=1.8 vpa=0.7\n$extra"] $deck]
    set text [string map [list {$ROOT} $root] $text]
    check_deck $name $text {} range.sp $expect $absent
}

# falling with code: (0,0) 2.700 GHz, (15,63) 2.700 - 0.7e-3*663 = 2.2359 GHz
check range_falling {f_top 2.70e9 f_unit 0.70e6} {
    f_high_ghz 2.700 0.002  f_low_ghz 2.2359 0.002
    div_ratio_min 32.0 0.05  div_ratio_max 32.0 0.05
} {}
# rising with code: (0,0) is now the low edge
check range_rising {f_top 2.20e9 f_unit -0.70e6} {
    f_low_ghz 2.200 0.002  f_high_ghz 2.6641 0.002
} {}
# a prescaler dividing by 30 voids the band edges
check range_short_division {f_top 2.70e9 f_unit 0.70e6 div_n 30} {
    div_ratio_min 30.0 0.05
} {f_low_ghz f_high_ghz}


# ----------------------------------------------------------------------------
# Settled amplitude
# ----------------------------------------------------------------------------
# The first window, (15,63), opens at 154.35 ns on the falling stand-in and
# is checked from 149.35 to 168.67 ns in four stretches. Their amplitudes
# follow the envelope at their ends when it grows and at their starts when
# it falls. Growth from zero with a 100 ns time constant still moves it by
# 3.54% there and by 2.49% in the (15,0) window, but by less than 2% from
# the third window on.
check range_still_growing {f_top 2.70e9 f_unit 0.70e6 grow 100n} {
    amplitude_drift_1563_pct 3.54 0.1  f_00_ghz 2.700 0.002  f_063_ghz 2.6559 0.002
} {f_1563_ghz f_150_ghz f_low_ghz f_high_ghz}
# a steady ramp of 1e6/s moves it by 1.24%, and of 2.5e6/s by 2.55%
check range_ramp_inside {f_top 2.70e9 f_unit 0.70e6 slope 1e6} {
    amplitude_drift_1563_pct 1.24 0.1  f_high_ghz 2.700 0.002  f_low_ghz 2.2359 0.002
} {}
check range_ramp_outside {f_top 2.70e9 f_unit 0.70e6 slope 2.5e6} {
    amplitude_drift_1563_pct 2.55 0.1
} {f_1563_ghz f_low_ghz f_high_ghz}
# a fall of 1.5e6/s moves it by 2.80% from the first stretch to the last
check range_decaying {f_top 2.70e9 f_unit 0.70e6 slope -1.5e6} {
    amplitude_drift_1563_pct 2.80 0.1
} {f_1563_ghz f_low_ghz f_high_ghz}
# a 10% dip inside the (0,0) window, which its ends do not see; the
# stretch that holds its bottom (237.4 to 241.7 ns) keeps 4.9 to 5.3% of it
check range_dip_inside {f_top 2.70e9 f_unit 0.70e6 dip 0.1 dip_at 240n} {
    amplitude_drift_00_pct 5.1 0.3  f_1563_ghz 2.2359 0.002
} {f_00_ghz f_low_ghz f_high_ghz}
# at 0.84 GHz one DIVOUT period lasts 37 ns, so the (15,63) window closes
# after the fine step at 176 ns
check range_window_late {f_top 1.30e9 f_unit 0.70e6} {
    amplitude_drift_1563_pct 0 0.1
} {f_1563_ghz f_low_ghz f_high_ghz}

finish
