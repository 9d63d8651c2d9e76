HAUDO stress measurement on waveforms with known answers
* ============================================================================
* stress_measure_known.sp  Plate, bias and gate waveforms
* ============================================================================
* Node p swings 2.0 V plus or minus 0.5 V, so a device between p and ground
* reads 2.5 V. Node q sits at 0.3 V and node r at 1.2 V.
Vp  p 0 pwl(0 2.0 0.25n 2.5 0.75n 1.5 1n 2.0 1.25n 2.5 1.75n 1.5 2n 2.0)
Vq  q 0 0.3
Vr  r 0 1.2
Rp  p 0 1k
Rq  q 0 1k
Rr  r 0 1k

.control
set num_threads=1
tran 5p 2n
set stress_groups = ( GROUPS )
set stress_devices = ( DEVICES )
.endc
.include MEASURE
.end
