* merge_schematic.spice  Port order for the finger-merge test
.subckt cell in out vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=4
.ends cell
