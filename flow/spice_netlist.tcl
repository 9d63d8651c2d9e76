# ============================================================================
# spice_netlist.tcl  Routed haudo_ctrl netlist as a SPICE subcircuit
# ============================================================================
# Run as: yosys -c flow/spice_netlist.tcl, with HAUDO_NETLIST (the routed
# netlist with power pins), HAUDO_SPICE (the output) and PDK_ROOT set.
yosys -import

set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set netlist   $::env(HAUDO_NETLIST)
set output    $::env(HAUDO_SPICE)

# ---------------------------------------------------------------- kit cells
# Blackboxes whose ports follow the kit's .subckt order, so that each cell
# call lines up with the kit's own subcircuit.
set handle [open $kit_spice]
set text [regsub -all {\n\+} [read $handle] { }]
close $handle
set boxes ""
foreach line [split $text \n] {
  if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
    set pins [regexp -all -inline {\S+} $pins]
    append boxes "(* blackbox *) module $cell ([join $pins {, }]);\n"
    foreach pin $pins {
      append boxes "  inout $pin;\n"
    }
    append boxes "endmodule\n"
  }
}
set boxes_path [file join [file dirname $output] kit_cells.v]
set handle [open $boxes_path w]
puts -nonewline $handle $boxes
close $handle

# ---------------------------------------------------------------- netlist
read_verilog -lib $boxes_path
read_verilog $netlist
hierarchy -check -top haudo_ctrl

# SPICE is case-blind, so the bank outputs would merge with the code pins
# of the same name (coarse, COARSE). The outputs take the prefix q_.
# Yosys's rename is shadowed by Tcl's own, so it goes through the yosys
# command.
yosys cd haudo_ctrl
foreach port {en_rf coarse fine_th trim} {
  yosys rename $port q_$port
}
yosys cd ..
splitnets -ports -format _
yosys rename -hide w:*
opt_clean -purge

# write_spice writes its top module flat, so the top mark is dropped to get
# a subcircuit
setattr -mod -unset top haudo_ctrl
write_spice -neg VSS -pos VDD $output

# ---------------------------------------------------------------- pin order
# The decks call the subcircuit in this order, highest bit first, whatever
# order the router's netlist gave.
proc bits {name high} {
  set names {}
  for {set bit $high} {$bit >= 0} {incr bit -1} {
    lappend names ${name}_$bit
  }
  return $names
}
set pins [concat VDD VSS EN [bits COARSE 3] [bits FINE 5] [bits TRIM 2] \
  DIVOUT REFCLK RST_N TEST [bits WIN 1] TEST_SCK \
  q_en_rf [bits q_coarse 3] [bits q_fine_th 62] [bits q_trim 2] \
  TEST_DONE TEST_PASS TEST_SDO]

set handle [open $output]
set text [read $handle]
close $handle
if {![regexp -line {^\.SUBCKT haudo_ctrl (.*)$} $text header written]} {
  error "no haudo_ctrl subcircuit in $output"
}
if {[lsort $written] ne [lsort $pins]} {
  error "haudo_ctrl pins differ from the expected set: $written"
}
set text [string map [list $header ".SUBCKT haudo_ctrl [join $pins]"] $text]
set handle [open $output w]
puts -nonewline $handle $text
close $handle
