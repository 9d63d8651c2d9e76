* ============================================================================
* start_noise.spice  The antenna's thermal noise starts the oscillation
* ============================================================================
* For the bench that times the start-up. 4kT/R of 50 ohm is 18.2 pA/rtHz at
* 27 C, the density .noise reports for the load, which held for 50 ps
* samples (10 GHz of bandwidth) is 1.82 uA rms. Shorter samples only add
* time points; these already add about 30% to a run's time points
* (33092 against 25593 in a 127 ns tx run at tt).
Inoise   0 rfout dc 0 trrandom(2 50p 0 1.82u 0)
