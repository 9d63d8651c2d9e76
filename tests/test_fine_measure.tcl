#!/usr/bin/env tclsh
# ============================================================================
# test_fine_measure.tcl  Fine bench capacitance on ideal stand-in banks
# ============================================================================
# The real fine deck runs with the bank and its plate rail replaced by
# ideal parts of known capacitance, under bare ngspice.
source [file join [file dirname [info script]] lib.tcl]
work_folder fine
set deck [string map [list {$ROOT} $root] [read_file [file join $root bench fine.sp]]]
set stub [file join $root tests cases fine_bank_stub.spice]
set rail_mark  "* ---------------------------------------------------------------- plate rail"
set lines_mark "* ---------------------------------------------------------------- fine lines"
set bank_mark  "* ---------------------------------------------------------------- bank"

# a deck with the stand-in bank, its defaults overridden by params; edits
# are further string replacements on the deck
proc stub_deck {params {edits {}}} {
    global deck stub rail_mark lines_mark
    set values [param_lines {vdd 1.8 vpa 0.7 c_diff 1e-21 c_side 1e-21 c_step 20e-15 r_diff 1e15} $params]
    set text [swap_section $deck $rail_mark $lines_mark \
        ".include $stub\n$values\nVpl    vpl    0  0.12\n" fine.sp]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            return -code error "fine.sp has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

proc check {name params expect absent {edits {}}} {
    if {[catch {stub_deck $params $edits} text]} {
        result $name 0 $text
        return
    }
    check_deck $name $text {} fine.sp $expect $absent
}

# A capacitor across the drains counts in full, one from each drain to
# ground at one half, and the step switched by fth0 is the span.
check fine_across   {c_diff 50e-15} \
    {c_code0_ff 50 0.5 c_code63_ff 70 0.7 c_span_ff 20 0.2} {}
check fine_to_ground {c_side 40e-15} \
    {c_code0_ff 20 0.2 c_code63_ff 40 0.4 c_span_ff 20 0.2} {}
check fine_both     {c_diff 30e-15 c_side 60e-15 c_step 5e-15} \
    {c_code0_ff 60 0.6 c_code63_ff 65 0.65 c_span_ff 5 0.05} {}

# no bank, a reversed or in-phase drive, a resistive load: no figure
check fine_no_bank {c_diff 50e-15} {} {c_code0_ff c_code63_ff c_span_ff} \
    [list "\nXfine  vdp vdn" "\n* Xfine  vdp vdn" "\n+ fth0 " "\n* + fth0 " "\n+ fth11 " "\n* + fth11 " \
        "\n+ fth22 " "\n* + fth22 " "\n+ fth33 " "\n* + fth33 " "\n+ fth44 " "\n* + fth44 " \
        "\n+ fth55 " "\n* + fth55 " "\n+ vpl 0 haudo_fine_bank" "\n* + vpl 0 haudo_fine_bank"]
check fine_source_reversed {c_diff 50e-15} {} {c_code0_ff c_code63_ff c_span_ff} \
    {"Vdp    vdp    vpa" "Vdp    vpa    vdp"}
check fine_in_phase {c_diff 50e-15} {} {c_code0_ff c_code63_ff c_span_ff} \
    {"ac 0.5 180" "ac 0.5 0"}
check fine_resistive {c_diff 50e-15 r_diff 100} {} {c_code0_ff c_code63_ff c_span_ff}

finish
