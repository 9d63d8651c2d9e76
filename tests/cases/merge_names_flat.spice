* merge_names_flat.spice  Written flat extraction for the schematic names
* X1 and X2 are two fingers of the one schematic device XMone. X3 matches
* two parallel schematic devices, X4 none (its l is 0.5 um), and X5 matches
* XMp, whose finger width is 5 um over nf 2.
.subckt named_flat
X1 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.2 ps=1.7 w=1 l=0.15
X2 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.7 as=0.3 ps=2.6 w=1 l=0.15
X3 bias bias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 out in bias bias sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=2.5 l=0.5
C0 out vss 1.5f
.ends
