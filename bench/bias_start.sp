HAUDO gate bias start-up from forced states
* ============================================================================
* bias_start.sp  The constant-gm loop leaves every state it can be put in
* ============================================================================
* A beta multiplier has a second rest point with no current, and the start-up
* devices must pull it out of that and of any other state. The bias bench
* starts from the state that EN low holds (pg at VDD, VGB at VSS). This deck
* starts from three more, one transient each, at trim code 0, the smallest
* current:
*   state 1  VDD and EN rise together in 20 ns (EN tied to the supply)
*   state 2  pg and VGB held at VDD/2 until EN rises at 100 ns
*   state 3  pg held at VSS and VGB at VDD (largest current) until EN
* Each run prints the settling time of VGB from EN (the VDD ramp's middle in
* state 1) into 1% of its own final value.

.param state = 1
* state 1 ramps the supply with EN; the others start with VDD up
.param vdd0   = {state == 1 ? 0 : vdd}
.param tedge  = {state == 1 ? 20n : 50p}
* forced levels and the switch that holds them until EN
.param force  = {state == 1 ? 0 : 1}
.param pg0    = {state == 2 ? vdd/2 : 0}
.param vgb0   = {state == 2 ? vdd/2 : vdd}

* ---------------------------------------------------------------- supplies
Vdd_src  vdd_s  0     pwl(0 {vdd0} 100n {vdd0} {100n + tedge} {vdd})
Ldd      vdd_s  vdd_l 1n
Rdd      vdd_l  vdd   0.2
Vpa_src  vpa_s  0     {vpa}
Lpa      vpa_s  vpa_l 1n
Rpa      vpa_l  vpa   0.2
Xdecap   vpa    vdd   0    haudo_decap

* ---------------------------------------------------------------- logic pins
Ven      en_s    0 pwl(0 0 100n 0 {100n + tedge} {vdd})
Ren      en_s    en 1k
Rtrim0   trim0   0  1k
Rtrim1   trim1   0  1k
Rtrim2   trim2   0  1k

* ---------------------------------------------------------------- bias
Xbias    en trim0 trim1 trim2 vgb vpl vpa vdd 0 haudo_bias

* ---------------------------------------------------------------- forcing
* 10 ohm switches overpower XMoff and XMpd while EN is low, and open in
* 50 ps at EN; xbias.pg is the mirror gate inside the bias.
Vhold    hold    0 pwl(0 {force} 100n {force} 100.05n 0)
Vpg0     pg_f    0 {pg0}
Vvgb0    vgb_f   0 {vgb0}
Spg      xbias.pg pg_f  hold 0 swforce
Svgb     vgb      vgb_f hold 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ---------------------------------------------------------------- load
* the pair gates on VGB through the gate winding's halves, as in the bias
* bench
Vdrain   drain   0 {vpa}
Xcore    drain drain vgp vgn 0 0 0 0 vpa vpl 0 haudo_core
Rgp      vgb     vgp 7.3
Rgn      vgb     vgn 7.3

.control
set num_threads=1
foreach run 1 2 3
  alterparam state = $run
  reset
  save v(en) v(vgb)
  tran 20p 500n 0 0.2n
  let vgb_until = 500n
  set vgb_label = t_vgb_state{$run}_ns
  .include $ROOT/bench/vgb_measure.spice
  destroy all
end
.endc
.end
