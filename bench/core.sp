HAUDO core, top of the band at code (0,0)
* ============================================================================
* core.sp  Oscillation frequency of the core at code (0,0)
* ============================================================================
* The core's own configuration lists haudo_core alone, so the deck includes
* the schematics of the blocks around it. The buffer is the gate load, and
* a capacitor stands for the prescaler's first stage on its output.
* VGB settles about 65 ns after EN (bias bench), and the whole macro
* reaches 90% of its amplitude within 45 ns at every corner (startup
* bench, core extracted), so the frequency is taken over 64 carrier cycles
* from 100 ns. It counts only once the amplitude has settled, and only in
* the lower tank mode (2.0 to 3.0 GHz).
.include $ROOT/spice/haudo_transformer.spice
.include $ROOT/spice/haudo_fine_bank.spice
.include $ROOT/spice/haudo_bias.spice
.include $ROOT/spice/haudo_decap.spice
.include $ROOT/spice/haudo_buffer.spice

* ---------------------------------------------------------------- supplies
Vpa_src  vpa_s  0     {vpa}
Lpa      vpa_s  vpa_l 1n
Rpa      vpa_l  vpa   0.2
Vdd_src  vdd_s  0     {vdd}
Ldd      vdd_s  vdd_l 1n
Rdd      vdd_l  vdd   0.2

* ---------------------------------------------------------------- pins
* EN at 2 ns, coarse code 0, trim code 4
Ven      en_s    0 pwl(0 0 2n 0 2.05n {vdd})
Ren      en_s    en 1k
Rcoarse3 coarse3 0 1k
Rcoarse2 coarse2 0 1k
Rcoarse1 coarse1 0 1k
Rcoarse0 coarse0 0 1k
Vtrim2   trim2_s 0 {vdd}
Rtrim2   trim2_s trim2 1k
Rtrim1   trim1   0 1k
Rtrim0   trim0   0 1k

* all 63 fine lines low, their 1 kohm drivers in parallel
Rfine    fine_off 0 15.9

* ---------------------------------------------------------------- tank
Xcore    vdp vdn vgp vgn coarse0 coarse1 coarse2 coarse3 vpact vpl 0 haudo_core
Xtr      vdp vdn vpact rfout vgp vgn vgb 0 haudo_transformer
Xfine    vdp vdn
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ vpl 0 haudo_fine_bank

* ---------------------------------------------------------------- bias, supply and gate load
Xbias    en trim0 trim1 trim2 vgb vpl vpact vdd 0 haudo_bias
Xdecap   vpact vdd 0 haudo_decap
Xbuf     vgp vgn en clk vdd 0 haudo_buffer
Cclk     clk 0 12f

* ---------------------------------------------------------------- wire loads
* the macro's estimates for the straps outside the core
Cwdp     vdp   0 15f
Cwdn     vdn   0 15f
Cwgp     vgp   0 10f
Cwgn     vgn   0 10f
Rwpa     vpa   vpact 0.1

* ---------------------------------------------------------------- antenna
* 50 ohm and the start kicks of the macro's own benches
Rant     rfout  0 50
.include $ROOT/bench/start_kick.spice

.control
set num_threads=1
save v(rfout)
tran 5p 135n 0 5p

* 64 carrier cycles from the first rising crossing after 100 ns
let tstart = -1
let tper = -1
meas tran tstart when v(rfout)=0 td=100n rise=1
meas tran tper trig v(rfout) val=0 td=100n rise=1 targ v(rfout) val=0 td=100n rise=65

let settled = 0
if tper gt 0
  let settle_from = tstart
  let settle_to = tstart + tper
  .include $ROOT/bench/settled_measure.spice
  let drift_pct = 100*settle_drift
  echo "amplitude_drift_pct = $&drift_pct"
end

if settled eq 1
  let f_osc = 64/tper/1e9
  if f_osc gt 2.0 and f_osc lt 3.0
    let f_high_ghz = f_osc
    echo "f_high_ghz = $&f_high_ghz"
  else
    echo "core: oscillation at $&f_osc GHz, outside the lower tank mode"
  end
end
.endc
.end
