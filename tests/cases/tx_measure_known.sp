HAUDO tx measurement on signals with known answers
* ============================================================================
* tx_measure_known.sp  Synthetic carrier, harmonic, divider and currents
* ============================================================================
* Carrier 1 V at 2.44 GHz with its second and third harmonics at hd2_amp
* and hd3_amp V, so the output power at the carrier is 10 mW (+10 dBm) and
* HD2 is 20*log10(hd2_amp). VPA draws
* 40 mA at 0.7 V (28 mW, efficiency 35.71%), VDD 1 mA at 1.8 V, so the
* total is 29.8 mW. DIVOUT toggles every div_half carrier periods. A
* negative growth (1/s) makes the carrier grow through the window.
.param hd2_amp  = 0.01
.param hd3_amp  = 0
.param div_half = 16
.param carrier  = 1
.param growth   = 0

Vout  carrier 0 sin(0 {carrier} 2.44g 0 {growth} 0)
Vh2   h2 carrier sin(0 {hd2_amp} 4.88g 0 0 30)
Vh3   rfout h2 sin(0 {hd3_amp} 7.32g 0 0 60)
Rout  rfout 0 50
Vdiv  divout 0 pulse(0 1.8 1n 10p 10p {div_half/2.44g-10p} {2*div_half/2.44g})
Vpa_src vpa_s 0 0.7
Ipa   vpa_s 0 40m
Vdd_src vdd_s 0 1.8
Idd   vdd_s 0 1m

.control
set num_threads=1
tran 5p 160n 0 5p
let meas_start = 100n
set measure_ok = 1
.endc
.include MEASURE
.end
