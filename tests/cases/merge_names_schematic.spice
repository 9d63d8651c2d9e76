* merge_names_schematic.spice  Schematic for the names of merged devices
.subckt named in out bias vss
XMone  out  in   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2
XMtwoa bias bias vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1
XMtwob bias bias vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1
XMp    out  in   bias bias sky130_fd_pr__pfet_01v8     w=5 l=0.5  nf=2
Xinner out  vss  named_load
.ends named

.subckt named_load a b
XMin   a    a    b    b    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  nf=1
.ends named_load
