HAUDO startup, enable to 90% amplitude at code (0,0)
* ============================================================================
* startup.sp  Start-up from EN at the lowest loop gain
* ============================================================================
* Code (0,0) has the lowest R_P1 and the lowest loop gain. The oscillation
* grows from the antenna's thermal noise alone. The run ends at 120 ns, over
* 70 ns after the slowest t90 of the sign-off runs (45 ns, ss_cold) and
* 50 ns after VGB settles.
.include $ROOT/spice/haudo_rf.spice
.include $ROOT/spice/haudo.spice
.include $ROOT/bench/pins.spice
.include $ROOT/bench/start_noise.spice
.include $ROOT/bench/codes_dc.spice

.param coarse_code = 0
.param fine_code   = 0

.control
set num_threads=1
save v(rfout) v(en) v(divout) v(vload)
tran 5p 120n 0 5p

* final amplitude over the last 10 ns
meas tran amp_final max v(rfout) from=110n to=120n
let half = 0.5*v(vload)[0]
meas tran en_time when v(en)=$&half rise=1
let t90 = -1
let amp_target = 0.9*amp_final
meas tran t90 when v(rfout)=$&amp_target rise=1

* frequency over 40 cycles from 100 ns, 16 ns at the top of the band
let tper = -1
meas tran tper trig v(rfout) val=0 td=100n rise=1 targ v(rfout) val=0 td=100n rise=41

* a macro that never started leaves only noise, which must not time
if amp_final < 0.1
  echo "no oscillation: amplitude $&amp_final V"
  let t90 = -1
  let tper = -1
end

if t90 > 0
  let t90_ns = (t90 - en_time)*1e9
  echo "t90_ns = $&t90_ns"
end
if tper > 0
  let f_osc_ghz = 40/tper/1e9
  echo "f_osc_ghz = $&f_osc_ghz"
end
.endc
.end
