HAUDO gate bias settling on a node with a known answer
* ============================================================================
* vgb_settle.sp  Synthetic EN and VGB
* ============================================================================
* EN crosses half its swing at 100.025 ns. VGB then moves from start to
* final with time constant tau, so from 0 or from twice final with tau
* 15 ns it enters the 1% band 15*ln(100) = 69.08 ns later. A triangle of
* height bump (20 mV either way) centred on 250 ns leaves the band until
* 251.35 ns, 151.33 ns after EN. drift (V/s) adds a ramp from EN.
.param en_high = 1.8
.param start   = 0
.param final   = 0.65
.param tau     = 15n
.param bump    = 0
.param drift   = 0

Ven   en  0 pwl(0 0 100n 0 100.05n {en_high})
Bvgb  vgb 0 v = time < 100.025n ? 0 :
+ final + (start - final)*exp(-(time - 100.025n)/tau)
+ + bump*max(0, 1 - abs(time - 250n)/2n) + drift*(time - 100.025n)
Rvgb  vgb 0 1k

.control
set num_threads=1
tran 0.1n 400n 0 0.1n
let vgb_until = 400n
set vgb_label = t_vgb_ns
.include MEASURE
.endc
.end
