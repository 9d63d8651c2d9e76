* ============================================================================
* pins.spice  Supplies, pin drivers and loads around the macro
* ============================================================================
* Every pin is driven the way the chip drives it: supplies through 1 nH and
* 0.2 ohm, logic through 1 kohm with 50 ps edges, REFCLK at 32 MHz.
* A deck drives the bank code pins itself and may override en_delay.

.param en_delay  = 2n
.param trim_code = 4

* ---------------------------------------------------------------- supplies
Vpa_src  vpa_s  0     {vpa}
Lpa      vpa_s  vpa_l 1n
Rpa      vpa_l  vpa   0.2
Vdd_src  vdd_s  0     {vdd}
Ldd      vdd_s  vdd_l 1n
Rdd      vdd_l  vdd   0.2

* ---------------------------------------------------------------- logic pins
Ven      en_s    0 pwl(0 0 {en_delay} 0 {en_delay+50p} {vdd})
Rven     en_s    en 1k
Vtrim2    trim2_s 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Rtrim2    trim2_s trim2 1k
Vtrim1    trim1_s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Rtrim1    trim1_s trim1 1k
Vtrim0    trim0_s 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Rtrim0    trim0_s trim0 1k
Vrefclk  refclk_s 0 pulse(0 {vdd} 5n 50p 50p 15.575n 31.25n)
Rrefclk  refclk_s refclk 1k
Vrstn    rstn_s 0 pwl(0 0 1n 0 1.05n {vdd})
Rrstn    rstn_s rst_n 1k
Vtest    test   0 0
Vwin1    win1   0 0
Vwin0    win0   0 0
Vsck     sck    0 0

* ---------------------------------------------------------------- macro
Xdut vpa vdd 0 rfout en coarse3 coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0 trim2 trim1 trim0 divout
+ refclk rst_n test win1 win0 sck test_done test_pass test_sdo haudo

* ---------------------------------------------------------------- loads
* antenna; the deck adds what starts the oscillation (start_noise.spice or
* start_kick.spice)
Rant     rfout  0 50
* DIVOUT into a kit flip-flop clock pin, plus routing; the flip-flop has
* its own supply so that its current is not counted as the macro's
Vload    vload  0 {vdd}
Xload    divout 0 0 0 vload vload load_q sky130_fd_sc_hd__dfxtp_1
Cdivout  divout 0 20f
