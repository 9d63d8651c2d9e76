# ============================================================================
# fine_magic_reference.toml  Drawn fine bank with Magic's own extraction
# ============================================================================
# Reference for tests/test_fine_extract.tcl: the fine bank's layout without
# the merged netlist, so that `signoff extract` writes every resistor
# segment as Magic finds it.
include = "signoff/haudo_fine_bank.limits.toml"

[library]
cells     = ["haudo_fine_bank"]
schematic = "spice/{cell}.spice"
layout    = "build/fine/haudo_fine_bank.gds"
