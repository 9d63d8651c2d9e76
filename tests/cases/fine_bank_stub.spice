* ============================================================================
* fine_bank_stub.spice  Ideal stand-in bank for the fine bench
* ============================================================================
* c_diff across the drains, c_side from each drain to ground, r_diff across
* the drains, and c_step more across the drains while fth0 is high.
.model stub_switch nmos level=1 vto=0.5 kp=1e-4

.subckt haudo_fine_bank vdp vdn
+ fth0 fth1 fth2 fth3 fth4 fth5 fth6 fth7 fth8 fth9 fth10
+ fth11 fth12 fth13 fth14 fth15 fth16 fth17 fth18 fth19 fth20 fth21
+ fth22 fth23 fth24 fth25 fth26 fth27 fth28 fth29 fth30 fth31 fth32
+ fth33 fth34 fth35 fth36 fth37 fth38 fth39 fth40 fth41 fth42 fth43
+ fth44 fth45 fth46 fth47 fth48 fth49 fth50 fth51 fth52 fth53 fth54
+ fth55 fth56 fth57 fth58 fth59 fth60 fth61 fth62
+ vpl vss
Cd    vdp  vdn  {c_diff}
Cp    vdp  vss  {c_side}
Cn    vdn  vss  {c_side}
Rd    vdp  vdn  {r_diff}
M1    step fth0 vdp  vss stub_switch w=1000u l=1u
Cs    step vdn  {c_step}
Rs    step vss  1g
Rpl   vpl  vss  1g
.ends haudo_fine_bank
