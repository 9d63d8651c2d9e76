* ============================================================================
* haudo_rf_loads.spice  Line loads in place of the analog blocks
* ============================================================================
.subckt haudo_rf vpa vdd vss rfout divout en_rf coarse0 coarse1 coarse2 coarse3
+ trim0 trim1 trim2
+ fth0 fth1 fth2 fth3 fth4 fth5 fth6 fth7 fth8 fth9 fth10 fth11 fth12 fth13
+ fth14 fth15 fth16 fth17 fth18 fth19 fth20 fth21 fth22 fth23 fth24 fth25
+ fth26 fth27 fth28 fth29 fth30 fth31 fth32 fth33 fth34 fth35 fth36 fth37
+ fth38 fth39 fth40 fth41 fth42 fth43 fth44 fth45 fth46 fth47 fth48 fth49
+ fth50 fth51 fth52 fth53 fth54 fth55 fth56 fth57 fth58 fth59 fth60 fth61
+ fth62
Cen_rf en_rf vss 5f
Ccoarse0 coarse0 vss 5f
Ccoarse1 coarse1 vss 5f
Ccoarse2 coarse2 vss 5f
Ccoarse3 coarse3 vss 5f
Ctrim0 trim0 vss 5f
Ctrim1 trim1 vss 5f
Ctrim2 trim2 vss 5f
Cfth0 fth0 vss 5f
Cfth1 fth1 vss 5f
Cfth2 fth2 vss 5f
Cfth3 fth3 vss 5f
Cfth4 fth4 vss 5f
Cfth5 fth5 vss 5f
Cfth6 fth6 vss 5f
Cfth7 fth7 vss 5f
Cfth8 fth8 vss 5f
Cfth9 fth9 vss 5f
Cfth10 fth10 vss 5f
Cfth11 fth11 vss 5f
Cfth12 fth12 vss 5f
Cfth13 fth13 vss 5f
Cfth14 fth14 vss 5f
Cfth15 fth15 vss 5f
Cfth16 fth16 vss 5f
Cfth17 fth17 vss 5f
Cfth18 fth18 vss 5f
Cfth19 fth19 vss 5f
Cfth20 fth20 vss 5f
Cfth21 fth21 vss 5f
Cfth22 fth22 vss 5f
Cfth23 fth23 vss 5f
Cfth24 fth24 vss 5f
Cfth25 fth25 vss 5f
Cfth26 fth26 vss 5f
Cfth27 fth27 vss 5f
Cfth28 fth28 vss 5f
Cfth29 fth29 vss 5f
Cfth30 fth30 vss 5f
Cfth31 fth31 vss 5f
Cfth32 fth32 vss 5f
Cfth33 fth33 vss 5f
Cfth34 fth34 vss 5f
Cfth35 fth35 vss 5f
Cfth36 fth36 vss 5f
Cfth37 fth37 vss 5f
Cfth38 fth38 vss 5f
Cfth39 fth39 vss 5f
Cfth40 fth40 vss 5f
Cfth41 fth41 vss 5f
Cfth42 fth42 vss 5f
Cfth43 fth43 vss 5f
Cfth44 fth44 vss 5f
Cfth45 fth45 vss 5f
Cfth46 fth46 vss 5f
Cfth47 fth47 vss 5f
Cfth48 fth48 vss 5f
Cfth49 fth49 vss 5f
Cfth50 fth50 vss 5f
Cfth51 fth51 vss 5f
Cfth52 fth52 vss 5f
Cfth53 fth53 vss 5f
Cfth54 fth54 vss 5f
Cfth55 fth55 vss 5f
Cfth56 fth56 vss 5f
Cfth57 fth57 vss 5f
Cfth58 fth58 vss 5f
Cfth59 fth59 vss 5f
Cfth60 fth60 vss 5f
Cfth61 fth61 vss 5f
Cfth62 fth62 vss 5f
Rout rfout vss 50
Rdiv divout vss 100k
.ends haudo_rf
