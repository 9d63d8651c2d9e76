* merge_corner_schematic.spice  Port order of the merged fingers
.subckt merged d g s b
.ends merged
