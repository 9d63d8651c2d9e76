# ============================================================================
# model_schedule.tcl  Code schedule and transient deck of the model bench
# ============================================================================

# Codes in the order applied: (15,63) from EN, a fine step to (15,0), a
# coarse step to (0,0), a fine step to (0,63), then the mid code. A coarse
# step gets 26 ns to settle and a fine step 6 ns. The first window opens
# once the slowest start-up of the process has settled, as in the tx bench.
# Each window is 11 ns, room for 20 cycles at 2.05 GHz after the first
# zero crossing.
set model_codes {
    15 63 0
    15 0  6
    0  0  26
    0  63 6
    8  32 26
}
set model_window_ns 11
set model_cycles 20

proc model_first_open_ns {process} {
    return [expr {$process in {tt ff} ? 80 : 130}]
}

# one pin's waveform: the bit of each code in turn, 50 ps edges
proc model_pin_pwl {values changes} {
    set level [lindex $values 0]
    set points "0 [expr {$level ? {{vdd}} : 0}]"
    foreach change $changes value [lrange $values 1 end] {
        if {$value != $level} {
            append points " ${change}n [expr {$level ? {{vdd}} : 0}]"
            append points " [expr {$change + 0.05}]n [expr {$value ? {{vdd}} : 0}]"
            set level $value
        }
    }
    return "pwl($points)"
}

# The transient deck from bench/model_run.sp, with the files it includes
# (models, cells, top level) and the first window given. Returns the deck,
# the code labels in order and the stop time (ns). The codes are triples
# of coarse, fine and settling time (ns), the model bench's own by default;
# the first code's settling time is not used.
proc model_run_deck {root models cells top first_open {codes {}}} {
    global model_codes model_window_ns model_cycles
    if {[llength $codes] == 0} {
        set codes $model_codes
    }
    set changes {}
    set opens {}
    set closes {}
    set labels {}
    set time 0
    foreach {coarse fine settle} $codes {
        if {$time == 0} {
            set open $first_open
        } else {
            lappend changes $time
            set open [expr {$time + $settle}]
        }
        set time [expr {$open + $model_window_ns}]
        lappend opens ${open}n
        lappend closes ${time}n
        lappend labels ${coarse}_$fine
    }

    set pins ""
    foreach {bank bits} {coarse 4 fine 6} {
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            set values {}
            foreach {coarse fine settle} $codes {
                lappend values [expr {([set $bank] >> $bit) & 1}]
            }
            append pins "V$bank$bit ${bank}${bit}_s 0 [model_pin_pwl $values $changes]\n"
            append pins "R$bank$bit ${bank}${bit}_s $bank$bit 1k\n"
        }
    }

    set deck [string map [list MODELS $models CELLS $cells TOP $top ROOT $root \
        CODE_PINS $pins TSTOP ${time}n \
        CYCLES_PLUS_ONE [expr {$model_cycles + 1}] CYCLES $model_cycles \
        WINDOW_OPEN [join $opens] WINDOW_CLOSE [join $closes] \
        CODE_LABELS [join $labels]] [read_file [file join $root bench model_run.sp]]]
    return [list $deck $labels $time]
}
