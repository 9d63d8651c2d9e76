* ============================================================================
* start_kick.spice  Charge kicks into the antenna start the oscillation
* ============================================================================
* For the benches that measure the settled oscillation. Seven kicks of
* 1.5 fC (50 uA for 30 ps) 10 ns apart from 2.1 ns, so that some land after
* the gate bias has come up at every corner; the carrier then grows as
* from noise. 1.5 fC lifts RFOUT by about 0.5 mV against 2.8 pF, some 60 dB
* under the carrier. The antenna's thermal noise (start_noise.spice) adds
* a breakpoint every 50 ps and about 30% more time points to a run;
* at (6,28) and tt the tx figures agree with it within 0.01 dB and
* 0.05% of power and frequency.
Ikick    0 rfout pwl(0 0 2.1n 0 2.11n 50u 2.14n 50u 2.15n 0 12.1n 0 12.11n
+ 50u 12.14n 50u 12.15n 0 22.1n 0 22.11n 50u 22.14n 50u 22.15n 0 32.1n 0
+ 32.11n 50u 32.14n 50u 32.15n 0 42.1n 0 42.11n 50u 42.14n 50u 42.15n 0
+ 52.1n 0 52.11n 50u 52.14n 50u 52.15n 0 62.1n 0 62.11n 50u 62.14n 50u
+ 62.15n 0)
