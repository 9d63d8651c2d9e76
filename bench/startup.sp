HAUDO startup, enable to 90% amplitude at code (0,0)
* ============================================================================
* startup.sp  Start-up from EN at code (0,0)
* ============================================================================
* The oscillation grows from the antenna's thermal noise alone. t90 counts
* only when the amplitude has settled over the last 20 ns of the run. At ss
* and 85 C, the slowest point, the amplitude is within 2% of its final
* value from 50 ns and within 0.2% from 100 ns (a 240 ns run), so 120 ns
* is enough.
.include $ROOT/spice/haudo_rf.spice
.include $ROOT/spice/haudo.spice
.include $ROOT/bench/pins.spice
.include $ROOT/bench/start_noise.spice
.include $ROOT/bench/codes_dc.spice

.param coarse_code = 0
.param fine_code   = 0

.control
set num_threads=1
save v(rfout) v(en) v(vload)
tran 5p 120n 0 5p
let startup_until = 120n
.include $ROOT/bench/startup_measure.spice
.endc
.end
