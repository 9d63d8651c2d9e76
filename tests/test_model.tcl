#!/usr/bin/env tclsh
# ============================================================================
# test_model.tcl  Model figures, network solve, fit and parameter files
# ============================================================================

source [file join [file dirname [info script]] lib.tcl]
source [file join $root bench model_figures.tcl]
work_folder model

# ----------------------------------------------------------------------------
# Fine-step arithmetic
# ----------------------------------------------------------------------------
# The base table falls by 1.5 MHz a fine code and 30 MHz a coarse code, so
# the fine span is 94.5 MHz and the span over the coarse step 3.15.
proc base_table {} {
    set table {}
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        for {set fine 0} {$fine < 64} {incr fine} {
            dict set table $coarse,$fine [expr {2.7 - 0.030*$coarse - 0.0015*$fine}]
        }
    }
    return $table
}

# move every code from coarse,fine on (within that coarse code) by mhz
proc shift_from {table coarse fine mhz} {
    for {set code $fine} {$code < 64} {incr code} {
        dict set table $coarse,$code [expr {[dict get $table $coarse,$code] + $mhz*1e-3}]
    }
    return $table
}

proc check_fine {name table expect} {
    if {[catch {fine_figures $table} figures]} {
        result $name 0 $figures
        return
    }
    foreach {key value} $expect {
        set got [dict get $figures $key]
        if {abs($got - $value) > 1e-6} {
            result $name 0 "$key = $got, expected $value"
            return
        }
    }
    result $name 1
}

check_fine model_fine_base [base_table] {
    fine_step_min_mhz 1.5  fine_step_max_mhz 1.5  fine_reversals 0
    fine_span_over_coarse_step 3.15
}

# a rise of 0.5 MHz on the last step before the boundary to coarse 8, and
# a flat step inside coarse 11
set table [shift_from [base_table] 7 63 2.0]
set table [shift_from $table 11 31 1.5]
check_fine model_fine_reversals $table {
    fine_step_min_mhz -0.5  fine_step_max_mhz 1.5  fine_reversals 2
}

# one step of exactly 3 MHz is the largest, and not a reversal
check_fine model_fine_step_3mhz [shift_from [base_table] 5 20 -1.5] {
    fine_step_max_mhz 3.0  fine_step_min_mhz 1.5  fine_reversals 0
}

# the worst step first in the sweep, then last
check_fine model_fine_worst_first [shift_from [shift_from [base_table] 0 1 -0.7] 15 63 1.1] {
    fine_step_max_mhz 2.2  fine_step_min_mhz 0.4
}
check_fine model_fine_worst_last [shift_from [shift_from [base_table] 0 1 1.1] 15 63 -0.7] {
    fine_step_max_mhz 2.2  fine_step_min_mhz 0.4
}

# A coarse step of 70 MHz between coarse 9 and 10, and a fine span cut to
# 63 MHz (1 MHz steps) in coarse 3: span 63 over step 70. The cut span
# also widens the step from coarse 3 to 4 to 61.5 MHz at fine code 63.
set table [base_table]
for {set coarse 10} {$coarse < 16} {incr coarse} {
    set table [shift_from $table $coarse 0 -40.0]
}
for {set fine 0} {$fine < 64} {incr fine} {
    dict set table 3,$fine [expr {2.7 - 0.090 - 0.0010*$fine}]
}
check_fine model_fine_span_over_step $table {
    fine_span_over_coarse_step 0.9  fine_step_min_mhz 1.0
}

# sweep output: a whole sweep reads back, a missing code or a garbled line fails
set lines ""
foreach {code ghz} [base_table] {
    append lines "code [string map {, { }} $code] $ghz\n"
}
result model_sweep_read [expr {![catch {read_sweep $lines} table] && [dict size $table] == 1024}] \
    "a whole sweep did not read back: $table"
set missing [regsub -line {^code 8 32 .*$} $lines ""]
result model_sweep_missing [catch {read_sweep $missing}] "a sweep without (8,32) was accepted"
set garbled [regsub -line {^code 8 32 .*$} $lines "code 8 32 2.34x"]
result model_sweep_garbled [catch {read_sweep $garbled}] "a garbled frequency was accepted"

result model_mid_error [expr {abs([mid_error_pct 2.4024 2.4] - 0.1) < 1e-9}] \
    "mid_error_pct of 2.4024 against 2.4 GHz is not 0.1"
result model_mid_error_garbled [catch {mid_error_pct 2.4 nan}] "a garbled frequency was accepted"

# ----------------------------------------------------------------------------
# Network solve
# ----------------------------------------------------------------------------
set tank [file join $root model haudo_tank.sv]
proc run_vvp {name sources args} {
    global work
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        return -code error "iverilog: $message"
    }
    return [exec vvp -n $image {*}$args 2>@1]
}

if {[catch {run_vvp tank [list $tank [file join $root tests cases model_tank_tb.sv]]} output]} {
    result model_network 0 $output
} else {
    set figures [figures_of $output]
    # plain LC when the other windings are uncoupled and the gate open
    set lc [dict get $figures lc_ghz]
    set expected [dict get $figures lc_expected_ghz]
    result model_network_lc [expr {abs($lc/$expected - 1) < 1e-6 && abs($expected - 3.9203) < 1e-3}] \
        "reduced network at $lc GHz, 1/sqrt(L1 C1) is $expected GHz"
    # the member of the design notes: 2.44 GHz, Z31 near 126 ohm, |Vg/Vd| near 1.22
    check_figures model_network_member $figures {
        member_ghz 2.44 0.005  member_z31_ohm 126 2  member_gate_over_drain 1.22 0.01
    } {}
    result model_network_none [expr {[dict get $figures none_ghz] == 0}] \
        "a tank with no lower mode in the scan gave [dict get $figures none_ghz] GHz"
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# Targets made with C_fixed 280 fF, C_gate 330 fF, coarse_scale 0.95 and
# fine_scale 1.05 on the tables below; the fit starts elsewhere and must
# find them again.
set fit_args {+c_coarse_0_ff=50 +c_coarse_15_ff=927.5 +c_fine_0_ff=40 +c_fine_63_ff=178.6
              +c2_ff=2800 +f_0_0_ghz=2.742707477 +f_0_63_ghz=2.639451455
              +f_15_0_ghz=2.232286063 +f_15_63_ghz=2.163194467}
if {[catch {run_vvp fit [list $tank [file join $root bench model_fit.sv]] {*}$fit_args} output]} {
    result model_fit_known 0 $output
} else {
    check_figures model_fit_known [figures_of $output] {
        fit_converged 1 0  c_fixed_ff 280 0.05  c_gate_ff 330 0.05
        coarse_scale 0.95 1e-4  fine_scale 1.05 1e-4
    } {}
}
# a target missing
result model_fit_missing [catch {run_vvp fit [list $tank [file join $root bench model_fit.sv]] \
    {*}[lrange $fit_args 0 end-1]}] "the fit ran without the (15,63) target"

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
set example [file join $root tests cases model_params_tt.txt]
set sources [list $tank [file join $root model haudo_rf_model.sv] [file join $root bench model_sweep.sv]]
set image [file join $work sweep.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    result model_build 0 $message
} else {
    # The example set runs, and DIVOUT at (0,0) is 32 carrier periods of the
    # network at C1 = 311.9 + 50 + 40 fF, C2 2.8 pF and C_gate 370 fF.
    if {[catch {exec vvp -n $image +haudo_params=$example 2>@1} output]} {
        result model_example 0 [string range $output end-300 end]
    } elseif {[catch {read_sweep $output} table]} {
        result model_example 0 $table
    } else {
        result model_example [expr {abs([dict get $table 0,0] - 2.660995) < 2e-6}] \
            "DIVOUT at (0,0) gives [dict get $table 0,0] GHz, the network 2.660995 GHz"
    }

    proc bad_params {name text reason} {
        global work image
        set path [file join $work $name.txt]
        write_file $path $text
        set status [catch {exec vvp -n $image +haudo_params=$path 2>@1} output]
        result $name [expr {$status != 0 && [string match "*$reason*" $output]}] \
            "vvp exit $status without '$reason': [string range $output 0 200]"
    }
    set text [read_file $example]
    bad_params model_params_missing_name [regsub -line {^c_fine_17_ff .*$} $text ""] "c_fine_17_ff missing"
    bad_params model_params_unknown_name "$text\nc_spare_ff 1.0\n" "unknown parameter c_spare_ff"
    bad_params model_params_garbled [regsub -line {^c_gate_ff .*$} $text "c_gate_ff 3x0"] "c_gate_ff"
    bad_params model_params_no_value [regsub -line {^t_start_ns .*$} $text "t_start_ns"] "t_start_ns"
    bad_params model_params_twice "$text\nfine_scale 1.0\n" "fine_scale given twice"
    set status [catch {exec vvp -n $image +haudo_params=[file join $work none.txt] 2>@1} output]
    result model_params_no_file [expr {$status != 0 && [string match "*cannot open*" $output]}] \
        "a missing file gave exit $status"
    set status [catch {exec vvp -n $image 2>@1} output]
    result model_params_no_plusarg [expr {$status != 0 && [string match "*+haudo_params*" $output]}] \
        "no plusarg gave exit $status"
}

# ----------------------------------------------------------------------------
# DIVOUT
# ----------------------------------------------------------------------------
# From EN the first edge comes after t_start_ns (60 ns in the example) and
# then one every 16 carrier periods. With the drain amplitude at (0,0) set
# to zero, DIVOUT stays low there for 2 us, against 322 edges live.
set image [file join $work divout.vvp]
if {[catch {exec iverilog -g2012 -o $image $tank [file join $root model haudo_rf_model.sv] \
        [file join $root tests cases model_divout_tb.sv] 2>@1} message]} {
    result model_divout 0 $message
} else {
    set figures [figures_of [exec vvp -n $image +haudo_params=$example 2>@1]]
    set carrier [dict get $figures carrier_1563_ghz]
    check_figures model_divout_live $figures [list \
        first_edge_ns 60 1e-6  period_1563_ns [expr {32/$carrier}] 1e-6  carrier_1563_ghz 2.112085 2e-6 \
        rfout_1563_v 0.6 1e-9  divout_off 0 0  rfout_off_v 0 0  edges_00 322 1] {}
    set dead [file join $work dead.txt]
    write_file $dead [regsub -line {^vd_amp_0_0_v .*$} [read_file $example] "vd_amp_0_0_v 0"]
    set figures [figures_of [exec vvp -n $image +haudo_params=$dead 2>@1]]
    check_figures model_divout_dead $figures {edges_00 0 0  first_edge_ns 60 1e-6} {}
}

# ----------------------------------------------------------------------------
# Transient measure
# ----------------------------------------------------------------------------
# The bench's own deck runs on a stand-in with a known carrier: 2.70 GHz
# less 0.7 MHz per fine unit, 40 units a coarse step, so (15,63) 2.2359,
# (15,0) 2.2800, (0,0) 2.7000, (0,63) 2.6559 and (8,32) 2.4536 GHz. RFOUT
# is 0.6 V (+5.563 dBm) and each drain 0.45 V. Growth with a 5 ns time
# constant from EN reaches 90% 11.51 ns after it.
source [file join $root bench model_schedule.tcl]
set stub [file join $root tests cases model_macro_stub.spice]
write_file [file join $work empty.spice] "* no cells\n"

proc check_run {name params expect absent} {
    global root work stub
    set header [file join $work $name.params]
    write_file $header [param_lines {vdd 1.8 vpa 0.7 f_top 2.70e9 f_unit 0.70e6 lsb 40
                                     rf_amp 0.6 vd_amp 0.45 grow 5n} $params]
    lassign [model_run_deck $root $header [file join $work empty.spice] $stub 80] deck
    check_deck $name $deck {} model_run.sp $expect $absent
}

check_run model_run_known {} {
    f_15_63_ghz 2.2359 1e-4  f_15_0_ghz 2.2800 1e-4  f_0_0_ghz 2.7000 1e-4
    f_0_63_ghz 2.6559 1e-4   f_8_32_ghz 2.4536 1e-4
    rfout_amp_0_0_v 0.6 0.003  pout_0_0_dbm 5.563 0.05  vd_amp_15_0_v 0.45 0.003
    t_start_ns 11.51 0.5
} {}
# still growing by 6% across the first window, which voids it and the
# start-up time; the later windows have settled
check_run model_run_unsettled {grow 40n} {
    f_0_0_ghz 2.7000 1e-4
} {f_15_63_ghz t_start_ns}
# 20 cycles at 1.5 GHz and below outlast the 11 ns windows
check_run model_run_late {f_top 1.5e9} {} {f_15_63_ghz f_0_0_ghz f_8_32_ghz}

finish
