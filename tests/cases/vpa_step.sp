HAUDO VPA ring-back measurement on a known step response
* ============================================================================
* vpa_step.sp  Synthetic VPA dip, overshoots and final value
* ============================================================================
* VPA falls from 0.7 V by dip at 6 ns, then settles to 0.7 V - drop with
* two overshoots, over at 10 ns and over2 at 18 ns. With the defaults the
* dip is 40 mV and the ring-back 5 mV, or 12.5%. drift lowers the end of
* the record (85 ns) by that much more.
.param dip   = 0.04
.param drop  = 0.015
.param over  = 0.005
.param over2 = 0.002
.param drift = 0

Vvpa  vpa 0 pwl(0 0.7 5n 0.7 6n {0.7 - dip} 10n {0.7 - drop + over}
+ 14n {0.7 - drop} 18n {0.7 - drop + over2} 22n {0.7 - drop}
+ 85n {0.7 - drop - drift})

.control
set num_threads=1
tran 20p 85n 0 20p
let ring_step = 5n
let ring_until = 85n
.include MEASURE
.endc
.end
