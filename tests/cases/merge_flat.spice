* merge_flat.spice  Written flat extraction for the finger merge
* Three fingers of one device, the middle one with drain and source
* swapped, a shorted dummy, a finger of another width on the same nets, a
* resistor segment and capacitors, one of them zero and one with Magic's
* floating-substrate comment.
.subckt cell_flat
X1 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15
X2 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15
X3 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=64.8 ps=524 w=1 l=0.15
X5 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5 as=0.5 ps=5 w=2 l=0.15
X6 cell_0/a_10_20# out vss sky130_fd_pr__res_high_po_0p35 l=5.5
X7 cell_0/a_10_20# in vss sky130_fd_pr__res_high_po_0p35 l=5.5
C0 out vss 2.5f
C1 in out 0
C2 cell_0/a_10_20# vss 0.125f $ **FLOATING
.ends
