# ============================================================================
# core_magic_reference.toml  Drawn core with Magic's own extraction
# ============================================================================
# Reference for tests/test_core_extract.tcl: the same layout as
# signoff/haudo_core.toml without the merged netlist, so that
# `signoff extract` writes every finger as Magic finds it.
include = "signoff/haudo_core.limits.toml"

[library]
cells     = ["haudo_core"]
schematic = "spice/{cell}.spice"
layout    = "build/core/haudo_core.gds"
