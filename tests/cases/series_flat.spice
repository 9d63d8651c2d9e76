* ============================================================================
* series_flat.spice  Known flat netlist for the series resistor merge
* ============================================================================
* One string a to b of four segments through n1, n2 and n3, a string c to
* d of two through x, a lone segment b to c, and a transistor on d. C7 is
* under the 10 aF at which capacitors go to ground.
.subckt cell_flat
X1 a n1# vss sky130_fd_pr__res_high_po_0p35 l=2
X2 n1# n2# vss sky130_fd_pr__res_high_po_0p35 l=2
X3 n2# n3# vss sky130_fd_pr__res_high_po_0p35 l=4
X4 n3# b vss sky130_fd_pr__res_high_po_0p35 l=2
X5 b c vss sky130_fd_pr__res_high_po_0p35 l=3
X6 c x# vss sky130_fd_pr__res_high_po_0p35 l=1
X7 x# d vss sky130_fd_pr__res_high_po_0p35 l=1
X8 d g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
C1 n1# vss 1f
C2 n2# a 2f
C3 n3# vss 3f
C4 a vss 0.5f
C5 x# vss 1f
C6 n1# n3# 1f
C7 a d 4e-18
.ends
