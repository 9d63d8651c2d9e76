HAUDO range, the four extreme bank codes in one run
* ============================================================================
* range.sp  Band edges and division ratio at the extreme codes
* ============================================================================
* The macro starts at (15,63) and the pins then step to (15,0), (0,0) and
* (0,63). At (15,63) the amplitude approaches its final value slowly, so
* that code comes first, where the start-up covers the approach. Entered
* from (0,63) at ss_cold it was still 0.6% short 48 ns later, but from EN
* it settles near 143 ns (both with the drawn core, this bench, extracted),
* so the first window opens at 150 ns. A coarse step settles in about
* 25 ns (40 kohm bias resistors against the 120 fF unit MIMs) and gets
* 26 ns, a fine step 6 ns.
* Each code is measured over one DIVOUT period from its first edge of
* either sense, and over the 32 carrier cycles that start with it. A
* window that runs into the next code change, an amplitude that has not
* settled or a prescaler that drops a cycle voids the band figures.
.include $ROOT/spice/haudo_rf.spice
.include $ROOT/spice/haudo.spice
.include $ROOT/bench/pins.spice
.include $ROOT/bench/start_kick.spice

* ---------------------------------------------------------------- code pins
Vcoarse3 coarse3_s 0 pwl(0 {vdd} 207n {vdd} 207.05n 0)
Rcoarse3 coarse3_s coarse3 1k
Vcoarse2 coarse2_s 0 pwl(0 {vdd} 207n {vdd} 207.05n 0)
Rcoarse2 coarse2_s coarse2 1k
Vcoarse1 coarse1_s 0 pwl(0 {vdd} 207n {vdd} 207.05n 0)
Rcoarse1 coarse1_s coarse1 1k
Vcoarse0 coarse0_s 0 pwl(0 {vdd} 207n {vdd} 207.05n 0)
Rcoarse0 coarse0_s coarse0 1k
Vfine5   fine5_s 0 pwl(0 {vdd} 176n {vdd} 176.05n 0 255n 0 255.05n {vdd})
Rfine5   fine5_s fine5 1k
Vfine4   fine4_s 0 pwl(0 {vdd} 176n {vdd} 176.05n 0 255n 0 255.05n {vdd})
Rfine4   fine4_s fine4 1k
Vfine3   fine3_s 0 pwl(0 {vdd} 176n {vdd} 176.05n 0 255n 0 255.05n {vdd})
Rfine3   fine3_s fine3 1k
Vfine2   fine2_s 0 pwl(0 {vdd} 176n {vdd} 176.05n 0 255n 0 255.05n {vdd})
Rfine2   fine2_s fine2 1k
Vfine1   fine1_s 0 pwl(0 {vdd} 176n {vdd} 176.05n 0 255n 0 255.05n {vdd})
Rfine1   fine1_s fine1 1k
Vfine0   fine0_s 0 pwl(0 {vdd} 176n {vdd} 176.05n 0 255n 0 255.05n {vdd})
Rfine0   fine0_s fine0 1k

.control
set num_threads=1
save v(rfout) v(divout) v(vload)
tran 5p 285n 0 5p
let half = 0.5*v(vload)[0]

* ---------------------------------------------------------------- windows
* opening time and next code change of each window, in the order applied
compose window_open values 150n 182n 233n 261n
compose window_close values 176n 207n 255n 285n
let frequencies = vector(4)
let ratios = vector(4)
let valid = 1
let window = 0
foreach code 1563 150 00 063
  let td = window_open[window]
  let tdiv = -1
  let tstart = -1
  let tper = -1
  meas tran tdiv trig v(divout) val=$&half td=$&td cross=1 targ v(divout) val=$&half td=$&td cross=3
  meas tran tstart when v(divout)=$&half td=$&td cross=1
  if tdiv gt 0
    meas tran tper trig v(rfout) val=0 td=$&tstart rise=1 targ v(rfout) val=0 td=$&tstart rise=33
  end

  let settled = 0
  if tper gt 0
    let settle_from = tstart
    let settle_to = tstart + tdiv
    .include $ROOT/bench/settled_measure.spice
    let drift_pct = 100*settle_drift
    echo "amplitude_drift_{$code}_pct = $&drift_pct"
  end

  * the window must close before the pins change again
  if settled eq 1 and tstart + tdiv lt window_close[window]
    let frequencies[window] = 32/tper/1e9
    let ratios[window] = tdiv/(tper/32)
    let f_code = frequencies[window]
    let div_code = ratios[window]
    echo "f_{$code}_ghz = $&f_code"
    echo "div_ratio_{$code} = $&div_code"
  else
    echo "range: code $code void, the window was not settled or ran late"
    let valid = 0
  end
  let window = window + 1
end

* ---------------------------------------------------------------- band edges
* every code must oscillate and divide by exactly 32 before the band
* edges are printed
if valid eq 1
  let div_ratio_min = vecmin(ratios)
  let div_ratio_max = vecmax(ratios)
  echo "div_ratio_min = $&div_ratio_min"
  echo "div_ratio_max = $&div_ratio_max"
  if div_ratio_min ge 31.9 and div_ratio_max le 32.1
    let f_low_ghz = vecmin(frequencies)
    let f_high_ghz = vecmax(frequencies)
    echo "f_low_ghz = $&f_low_ghz"
    echo "f_high_ghz = $&f_high_ghz"
  end
end
.endc
.end
