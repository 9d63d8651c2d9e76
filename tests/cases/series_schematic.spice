* ============================================================================
* series_schematic.spice  Port order for the series merge cases
* ============================================================================
.subckt cell a b c d g vss
.ends cell
