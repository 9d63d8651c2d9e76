* ============================================================================
* haudo_transformer.spice  Six-port transformer and fixed tank capacitors
* ============================================================================
* Lumped model of the three windings at 2.44 GHz (L1 2.46 nH Q 8.2, L2 0.92 nH
* Q 5.6, L3 5.62 nH Q 5.9, k1 0.7, k2 0.45, k3 0.37). L1 and L3 are split at
* their centre taps into halves coupled by kc = 0.8, so a half is
* L/(2(1+kc)) and the cross couplings are rescaled to keep every
* differential-mode inductance and mutual exactly at the stated values.
*   half to whole   k1' = k1*sqrt((1+kc)/2)   k3' = k3*sqrt((1+kc)/2)
*   half to half    k2' = k2*(1+kc)/2
* Series resistances give the stated Q at 2.44 GHz only.
* L3 is dotted at vgn, so vgp carries the inverted drain voltage of vdp.

.subckt haudo_transformer vdp vdn vpa rfout vgp vgn vgb vss

* ---------------------------------------------------------------- windings
.param kc    = 0.8
.param l1h   = {2.46n/(2*(1+kc))}
.param l3h   = {5.62n/(2*(1+kc))}
.param r1h   = 2.30
.param r3h   = 7.30

* primary, centre tap at vpa
L1a  vdp   n1a   {l1h}
R1a  n1a   vpa   {r1h}
L1b  vpa   n1b   {l1h}
R1b  n1b   vdn   {r1h}

* secondary, single-ended into the antenna
L2   rfout n2    0.92n
R2   n2    vss   2.52

* gate winding, centre tap at vgb
L3a  vgn   n3a   {l3h}
R3a  n3a   vgb   {r3h}
L3b  vgb   n3b   {l3h}
R3b  n3b   vgp   {r3h}

* ---------------------------------------------------------------- couplings
K1a2  L1a L2   {0.70*sqrt((1+kc)/2)}
K1b2  L1b L2   {0.70*sqrt((1+kc)/2)}
K1ab  L1a L1b  {kc}
K3ab  L3a L3b  {kc}
K1a3a L1a L3a  {0.45*(1+kc)/2}
K1a3b L1a L3b  {0.45*(1+kc)/2}
K1b3a L1b L3a  {0.45*(1+kc)/2}
K1b3b L1b L3b  {0.45*(1+kc)/2}
K23a  L2  L3a  {0.37*sqrt((1+kc)/2)}
K23b  L2  L3b  {0.37*sqrt((1+kc)/2)}

* ---------------------------------------------------------------- tank MIMs
* C2 2.8 pF across L2 and C3 about 0.27 pF across L3 (the pair, the
* buffer and wiring bring the gate side to about 0.37 pF differential).
* C3 was cut from 0.32 pF once the drawn core's extracted gate and drain
* capacitance had lowered the top of the band by about 3.5% at ss_cold, and
* from 8.0 um to 7.5 um halves once the core's widened wiring and the drawn
* fine bank had taken about 12 and 48 MHz more.
* This member has one zero-phase frequency of Z31 below 10 GHz with the
* sign that oscillates, so the gate winding has no mode of its own.
XC2a rfout vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC2b rfout vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

* C3 as two halves in antiparallel, so each gate carries half of the
* bottom-plate load and the gates stay balanced
XC3a vgp  vgn  sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC3b vgn  vgp  sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* bottom-plate estimate, about 6% of each half
Cb3a vgn  vss  7f
Cb3b vgp  vss  7f

.ends haudo_transformer
