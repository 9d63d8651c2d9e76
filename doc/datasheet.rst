.. ===========================================================================
.. datasheet.rst  HAUDO 2.44 GHz class-F DCO-PA macro datasheet
.. ===========================================================================

=============================================
HAUDO 2.44 GHz Class-F DCO-PA Macro Datasheet
=============================================

1. Description
==============

HAUDO is a DCO-PA hard macro for 2.4 GHz ZigBee transmitters in SKY130. A
single cross-coupled pair of nfet_01v8_lvt devices is the oscillator and the
power amplifier at once. It drives a six-port transformer that forms the
tank, matches the 50 ohm antenna and feeds the inverted drain voltage back
to the gates through a third winding. The tank has a second impedance peak
near the third harmonic, which squares the drain voltage as in a class-F
amplifier. The chip's ADPLL locks the macro through a binary coarse bank and
a unary fine bank of switched MIM capacitors and receives the carrier
divided by 32 on DIVOUT.

Three blocks are drawn in Magic from the kit's device generators and are
simulated from their extractions in every whole-macro bench. The pair, the
coarse bank and the bank's plate drivers form haudo_core
(layout/haudo_core.tcl), the 63 fine units and their dummy form
haudo_fine_bank (layout/haudo_fine_bank.tcl), and the gate bias with its
trim and plate rail forms haudo_bias (layout/haudo_bias.tcl). The
extractions are netlists of the same layouts with parallel fingers merged
(layout/merge_fingers.tcl) and the fine bank's plate strings merged into
two sections each (layout/merge_series.tcl). The transformer, the buffer,
the prescaler and the decoupling are still schematics with estimated wire
loads.

2. Pins
=======

The macro's pins are listed below. Every logic pin is in the VDD domain,
and no pin may be driven outside its allowed range in any mode.

.. list-table::
   :header-rows: 1
   :widths: 18 10 22 50

   * - Pin
     - Direction
     - Allowed voltage
     - Description
   * - VPA
     - supply
     - 0.6 to 0.8 V
     - DCO-PA supply at the centre tap of L1
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - bias, buffer, prescaler and logic
   * - VSS
     - supply
     - 0 V
     - ground
   * - RFOUT
     - output
     - antenna only
     - hot end of L2, for a 50 ohm antenna; DC ground through L2
   * - EN
     - input
     - VSS to VDD
     - 1 transmits, 0 powers down
   * - COARSE[3:0]
     - input
     - VSS to VDD
     - coarse bank code, binary
   * - FINE[5:0]
     - input
     - VSS to VDD
     - fine bank code, binary, decoded to 63 unary units
   * - TRIM[2:0]
     - input
     - VSS to VDD
     - gate-bias trim, code 4 nominal. At code 0 the macro does not start
       within 200 ns at the slow corner and 85 C, and not at all there at
       VPA 0.6 V.
   * - DIVOUT
     - output
     - VSS to VDD
     - carrier divided by 32, to the ADPLL and the test counter
   * - REFCLK
     - input
     - VSS to VDD
     - 32 MHz reference, clocks the test logic
   * - RST_N
     - input
     - VSS to VDD
     - asynchronous reset of the test logic, active low
   * - TEST
     - input
     - VSS to VDD
     - a rising edge starts the production test, low ends it
   * - WIN[1:0]
     - input
     - VSS to VDD
     - counting window, 2^(4+2 WIN) REFCLK cycles; only 3 can pass
   * - TEST_SCK
     - input
     - VSS to VDD
     - shift clock of the counts, 10 MHz at most
   * - TEST_DONE
     - output
     - VSS to VDD
     - the test has finished and TEST_PASS is valid
   * - TEST_PASS
     - output
     - VSS to VDD
     - the four extreme codes cover the band and the fine bank moves the
       carrier
   * - TEST_SDO
     - output
     - VSS to VDD
     - the four counts, serial

3. Operating conditions
=======================

The macro is specified at the three corners below. Passives follow the
process: resistors and capacitors high at ss and low at ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VPA
     - Temperature
   * - tt
     - tt
     - 1.80 V
     - 0.7 V
     - 27 C
   * - ss_cold
     - ss
     - 1.62 V
     - 0.6 V
     - -40 C
   * - ff_hot
     - ff
     - 1.98 V
     - 0.8 V
     - 85 C

Output power, efficiency and division are also judged at VPA 0.7 V and at
both ends of the temperature range at every corner.

4. Performance
==============

The table below lists every row of the specification and of the
project's own checks with its limit and the least, typical and greatest
figure over the corners and points that were run, and where the worst one
lies. Typical is the tt corner at 27 C (tt at -40 and 85 C is counted in
the least and greatest only). The source says whether a figure comes from
transistors with the core, the fine bank and the bias extracted (every
other block from its schematic with estimated wire loads), from a block
bench, from the model or from the logic. All figures come from the
clean-clone `.ci/run` of revision 4214283, in which 269 project test
cases passed and none failed. The configurations of the macro, the core
and the bias ended in SIGNOFF PASS with every planted fault caught, and
the fine bank's in SIGNOFF OPEN, because its own row fine_bank_floor is
missed and stands in signoff/pending.

.. include:: datasheet_rows.rst

At the typical corner the macro settles on code (5,27) for 2.4403 GHz
with +5.23 dBm out, 32.2% drain efficiency and 11.28 mW from both
supplies (tx, the same run). The VPA centre tap ripples by 16.4 mV peak to
peak there. The eight tt mismatch samples draw 11.05 to 11.46 mW and give
HD2 of -75.1 dBc at worst. Output power is lowest at the slow process and
85 C, +2.90 dBm with 22.7% drain efficiency. Start-up from EN at code
(0,0) takes 67.5 ns at worst, at the slow process and 85 C, and start-up
is slower at codes toward (15,63). The drawn bias settles VGB more slowly
than its schematic did, which added about 11 ns at tt
(startup at tt on revision 88e74b2, 35.5 ns against 24.6 ns with the bias
simulated from its schematic).

The real-number model (model/haudo_rf_model.sv) solves the transformer
network for the zero-phase frequency of Z31 with C1 = C_fixed +
coarse_scale x C_coarse(code) + fine_scale x C_fine(code), the bank tables
coming from AC runs of the extracted core and of the extracted fine bank
at each code. The model bench fits the four parameters to the transistor
frequencies at the four outer codes and compares the model with the
transistors at (8,32), a code the fit never sees. Its parameters at each
corner are listed below (model bench, the same run).

.. list-table::
   :header-rows: 1

   * - Corner
     - C_fixed (fF)
     - C_gate (fF)
     - coarse_scale
     - fine_scale
     - (8,32) transistors / model (GHz)
     - Start-up (ns)
   * - tt
     - 208.19
     - 320.78
     - 0.926
     - 0.942
     - 2.34934 / 2.34834
     - 37.2
   * - ss_cold
     - 136.54
     - 380.02
     - 0.956
     - 0.969
     - 2.23777 / 2.23639
     - 61.5
   * - ff_hot
     - 250.86
     - 278.30
     - 0.901
     - 0.919
     - 2.47111 / 2.47029
     - 28.1

The start-up time in the model is from EN to 90% of the settled RFOUT peak
at (15,63), with the oscillation started by the benches' charge kicks. The
model counts a code as dead below 0.2 V of gate swing, where the buffer
and prescaler stop dividing at ss_cold.

4.1 Characteristic curves
-------------------------

The output power and drain efficiency at 2.44 GHz against VPA come from
the tx bench at each corner and its own temperature, with the core
extracted (doc/plots/vpa_sweep.tcl, run on revision aa6f1e3). Since then
the tx window went from 100 to 60 carrier periods and the logic gained its
REFCLK gate. At tt and VPA 0.7 V the tx bench read +5.398 dBm and 11.340 mW
before and +5.401 dBm and 11.346 mW after. The sweep was not rerun after
the core's wiring was widened and the bias replica grew to eight fingers,
nor after the fine bank and the bias were drawn and C3 was cut, after
which the tx bench reads +5.23 dBm and 11.28 mW at the same point
(clean-clone run of 4214283).

.. image:: plots/vpa_sweep.png

The frequency against the bank code comes from `make range-sweep`: the
model at every code and corner, with parameters from fresh model-bench
runs, and the transistors at tt with the core extracted on 156 codes
(doc/range_sweep.csv, made by bench/range_sweep.tcl on revision ce18ec0,
and doc/plots/range_plot.tcl). The model stays within 0.068% of the
transistors on every one of those codes. The sweep was made before the
fine bank and the bias were drawn and C3 was cut, and was not rerun. The
band's edges at tt have since moved from 2.1705 and 2.647 GHz to 2.1452
and 2.6364 GHz (range bench, clean-clone run of 4214283).

.. image:: plots/range_sweep.png

The loop gain of the tank with the loop broken and the start-up from EN
come from doc/plots/make_plots.tcl, which reruns the decks of the tank and
startup benches at tt through signoff with the core extracted (revision
7b7665c). They were not remade once the fine bank and the bias were drawn
and C3 was cut.

.. image:: plots/loop_gain.png

.. image:: plots/startup.png

A step of one coarse bit settles in about 25 ns. A jump across most of the
coarse range at once, such as from code 0 to 15, can stop the carrier at
the slow corner until the switched plates have settled, and DIVOUT stops
with it, so the ADPLL must not count DIVOUT across such a jump. DIVOUT
can give one edge shortly after EN rises, before the oscillation starts,
as the buffer's bias comes up. The ADPLL must ignore DIVOUT for 200 ns
after EN rises, the start-up limit.

5. Production test
==================

The test mode checks on a tester that the bank covers the band. It counts
DIVOUT at the four extreme bank codes against REFCLK and judges the counts
on the macro, so a tester needs only logic pins. The logic runs whatever
EN is, because it holds the oscillator on from the start of the test until
the fourth window closes.

The procedure is as follows.

1. Supply VPA and VDD, clock REFCLK at 32 MHz and hold TEST_SCK low.
   Assert RST_N low at least once after power-up.
2. Set WIN to 3 and raise TEST. WIN is taken when the test starts, and
   only WIN 3 can pass.
3. The logic applies the codes (0,0), (0,63), (15,0) and (15,63) in turn.
   At each it waits 8 REFCLK cycles (250 ns, which covers the start-up
   from EN) and then counts DIVOUT cycles over 2^(4+2 WIN) REFCLK cycles.
   At WIN 3 the window is 1024 cycles and one count is 1 MHz of carrier.
4. TEST_DONE rises when the fourth count is judged, about 130 us after
   TEST at WIN 3 (4 x 1036 REFCLK cycles). TEST_PASS is valid from then
   on.
5. Read the counts on TEST_SDO with 48 cycles of TEST_SCK, at 10 MHz at
   most. Sample on the rising edge. The bit moves on the falling edge, and
   the first bit is there as soon as TEST_DONE rises. The counts come in
   the order (0,0), (0,63), (15,0), (15,63), 12 bits each, MSB first.
   TEST_SDO stays low after the 48th bit.
6. Drop TEST. TEST_DONE, TEST_PASS and TEST_SDO go low, and the bank code
   and EN pins take over again. Raising TEST again starts a new test.

The pass rule is listed below. Counts can be one off, so the limits keep
one count inside the band edges of 2.400 and 2.485 GHz. The last two rows
ask the fine bank to move the carrier by at least 20 MHz at both coarse
ends, so a part whose fine lines are stuck, or whose fine decoder runs
backwards, fails even when its outer codes reach the band edges.

.. list-table::
   :header-rows: 1

   * - Condition
     - Rule
   * - Window
     - WIN = 3
   * - Every count
     - valid, and 2000 to 3000 (the lower tank mode)
   * - Count at (0,0)
     - at least 2486
   * - Count at (15,63)
     - at most 2399
   * - Count at (0,0) less count at (0,63)
     - at least 20
   * - Count at (15,0) less count at (15,63)
     - at least 20

In the model bench runs of the clean-clone run of revision 4214283 (model,
parameters from the extracted core, fine bank and bias), the part passed at
every corner. The table below lists the fine bank's move of the count at
each coarse end.

.. list-table::
   :header-rows: 1

   * - Corner
     - (0,0) less (0,63)
     - (15,0) less (15,63)
   * - tt
     - 69
     - 47
   * - ss_cold
     - 74
     - 51
   * - ff_hot
     - 60
     - 41

A window whose DIVOUT never arrives or stops ends after a time-out of 16
REFCLK cycles. Its count reads 4095 and TEST_PASS stays low, so a dead
oscillator can neither hang the test nor pass it. The longest test, with
every time-out taken, lasts 4 x (2^(4+2 WIN) + 44) REFCLK cycles.
Dropping TEST during the test aborts it within 3 REFCLK cycles. RST_N
resets the logic at once, and a test starts again if TEST is still high
when RST_N is released.

Inside, the counter runs on DIVOUT. The window gate crosses from REFCLK
through two flip-flops, and the count is copied on the REFCLK side only
after the returned gate has fallen, when the count no longer moves. RST_N
is released through two flip-flops in each clock domain. The self-checking
bench that covers this procedure is described in section 6.

The production test also runs through the macro's own netlist in ngspice
(test_mode bench, section 6), with the logic in d_cosim, line loads in
place of the analog blocks, DIVOUT from a clean 81.25 MHz source and
WIN 0. In the clean-clone run of revision 4214283, the four counts read
on TEST_SDO equal the DIVOUT edges in their windows (40 each) at every
corner. The test has not been run with the analog blocks as transistors,
because its 9.3 us would take about 2.5 hours of CPU at the whole macro's
speed of about 1 s per simulated ns.

6. Verification benches
=======================

Every transistor bench instantiates the whole macro with haudo_ctrl running
as RTL in ngspice's d_cosim, which reads each logic input at half of VDD,
feeds VPA and VDD through 1 nH and 0.2 ohm,
drives every logic pin through 1 kohm with 50 ps edges, clocks REFCLK at
32 MHz, loads RFOUT with 50 ohm and DIVOUT with a kit flip-flop clock pin and
20 fF. In the startup bench the oscillation starts from the antenna
resistor's thermal noise (4kT/R, 18.2 pA/rtHz at 27 C, held for 50 ps
samples). The benches that measure the settled oscillation (tx, range,
stress, core) start it with seven 1.5 fC charge kicks into RFOUT, 10 ns
apart from 2.1 ns, which spares the noise source's time points.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Bench
     - Procedure
   * - tx
     - Searches the bank code for 2.44 GHz with a secant on the code index,
       one full start from EN per code, and stops within 2.5 MHz of the
       target. The run is void when it ends more than 3 MHz away. Over 60
       carrier periods from 80 ns (130 ns at the slow process, or when a
       run is still settling at 80 ns) it measures the frequency, the output
       power at the fundamental (one-bin DFT of RFOUT into 50 ohm), the
       drain efficiency (that power over the power drawn from VPA), the
       total power from both supplies, the division ratio (one DIVOUT
       period against the carrier period) and HD2 (one-bin DFT at f and
       2f over exactly 60 periods). Nothing is printed unless the carrier
       amplitude stays within 2% over the window.
   * - range
     - Starts once at code (15,63) and steps the pins to (15,0), (0,0) and
       (0,63). Each code is measured over one DIVOUT period and the 32
       carrier cycles that start with it, once the amplitude has settled
       within 2%. The band edges are printed only when every window is
       settled and every ratio lies within 31.9 to 32.1.
   * - startup
     - EN rises at code (0,0). The time from the EN pin's 50% point to
       the first RFOUT peak at 90% of the final amplitude (the peak over
       100 to 120 ns) is reported, with the frequency over 40 cycles from
       100 ns. The time is void unless the amplitude stays within 2% over
       the last 20 ns of the run and the 5 ns before them, and above 0.1 V.
       An own row runs it at -40 and 85 C at every corner.
   * - powerdown
     - EN stays low and the prescaler's formerly dynamic nodes start at
       mid-supply. The current from both supplies is averaged over 200 to
       300 ns. The routed haudo_ctrl netlist runs beside it as a process of
       its own, its inputs at their power-down levels and REFCLK running at
       32 MHz, and its VDD current over two REFCLK periods is added.
   * - model
     - AC runs at 2.44 GHz give the differential capacitance of the coarse
       bank (the extracted core, pair biased) at its 16 codes and of the fine
       bank at its 64 codes, with the fine lines at the levels that the RTL
       decoder gives for each code in Icarus. One transient of the whole
       macro steps through (15,63), (15,0), (0,0), (0,63) and (8,32), each
       code measured over 20 carrier cycles once settled. C_fixed, C_gate
       and a scale on each bank's table are fitted to the four outer codes
       by Newton iteration on the network equation. The model then runs in
       Icarus at all 1024 codes for the fine-step figures, is compared with
       the transistors at (8,32), and carries the production test at the
       corner, which must pass the part.
   * - test_mode
     - The macro's top level with haudo_ctrl in d_cosim and line loads in
       place of the analog blocks, its pins through 1 kohm with 100 ps
       edges, DIVOUT from a clean 81.25 MHz source and a largest step of
       20 ps. TEST rises at 200 ns with WIN 0, and once TEST_DONE has
       risen 48 cycles of TEST_SCK at 10 MHz read the counts. Each window
       is found from its code change on the first fine line. It opens on
       the ninth REFCLK edge and lasts 16 cycles, and the DIVOUT rising
       edges inside it are counted. Prints the largest difference between
       a count and its edges.
   * - selftest
     - The production test logic against the model in Icarus, on
       fourteen written parameter sets (a part in the band, the band short
       at either end, DIVOUT dead at one code and at all codes, four sets
       whose counts land on 2399, 2400, 2485 and 2486, every fine line stuck
       off, every fine line stuck on, a reversed fine decoder, and two sets
       whose fine span at coarse code 15 reads 20 and 19). The good part
       also runs each WIN, a second test, DIVOUT stopped in a window, TEST
       dropped and RST_N asserted in a window. A reset test runs the RTL
       and the routed netlist with the kit's cell Verilog and counts
       unknown outputs.
   * - flow
     - Reads the slack report of the routed haudo_ctrl (OpenSTA at the
       slow and fast Liberty corners with a 5% derate) and the detailed
       router's violation count.
   * - buffer
     - The buffer with a 2.44 GHz source through 60 ohm and the prescaler
       as load. Phase margin of the self-bias loop from a Middlebrook
       double injection, and the settling of the bias node after EN.
   * - tank
     - AC of the tank with the loop broken at the gates, at codes (0,0) and
       (15,63). Every crossing of the loop phase through a multiple of
       360 degrees from 1 to 10 GHz is found. The wanted mode is the
       falling crossing of highest gain, which must lie within 2 to 3 GHz
       with a gain above one, and the largest gain at any other crossing
       is printed.
   * - stress
     - The macro at VPA 0.8 V from EN at code (0,0), every bank switch off,
       then at (15,63) from 95 ns, every switch on. Prints the largest
       magnitude of V_GS, V_GD and V_DS of M1, M2 and all 78 bank switches,
       and the DC current of each drain and of the pair's ground return in
       both states.
   * - bias
     - The bias block with the core's gates as load. EN rises at trim code
       0, then codes 1 to 7 follow. Prints the replica current at codes 0
       and 7 over code 4, the trim reversals, the settling of VGB from EN
       within 1%, the bias block's own VDD current at code 4, and, in a run
       of its own at a 20 ps step, the ring-back of VPA after a 12 mA load
       step on the decoupling.
   * - bias_start
     - The bias block as in the bias bench, at trim code 0, started three
       times from a forced state: VDD and EN rising together in 20 ns; the
       mirror gate and VGB held at VDD/2 until EN rises; the mirror gate
       held at VSS and VGB at VDD until EN rises. Prints, for each, the
       settling of VGB within 1% of its final value, from EN's 50% point.
   * - core
     - The drawn core alone in its own configuration, with the schematic
       transformer, fine bank (no wiring or mid-plate loads, since those
       left the bank's schematic once it was drawn), bias, decoupling and
       buffer around it and no logic. Started from EN at code (0,0); the
       frequency is taken over 64
       carrier cycles from 100 ns once the amplitude has settled.
   * - fine
     - The drawn fine bank alone in its own configuration. The drains sit
       at VPA with 0.5 V of AC on each in antiphase, the plate rail comes
       from VPA through the bias block's own divider, and the 63 lines are
       driven through 1 kohm. Prints the differential capacitance at
       2.44 GHz with every line low (code 0) and every line high, and the
       span between them.
   * - bias (bias alone)
     - The drawn bias alone in its own configuration. EN rises through
       1 kohm at trim code 0, the pair's gates (two merged 128-finger
       devices) hang on VGB through the gate winding's halves, and the
       coarse plates load vpl. Prints the settling of VGB within 1% of
       its final value from EN.
   * - pnoise
     - Phase-noise estimate from equation 5 of Peng et al. (IEEE JSSC 2017),
       with R_P1, Q_t and the noise factor from AC and .noise of a tank copy
       and the drain amplitude from a transient. ngspice has no periodic
       noise analysis, so this is an estimate.

7. Layout
=========

haudo_core measures 99.4 um by 116.0 um (11528 um2) and its extraction
holds 1320.3 fF of wiring capacitance (`make core`, which passes DRC in
KLayout and Magic, netgen LVS and extraction). The pair is drawn as four
rows of eight-finger groups of M1 and M2 interdigitated ABBA, with dummy
columns and one guard ring. The 15 coarse units sit in a 4 x 4 array with
one dummy. Bits 1 to 3 have their centroids at the array centre, and bit 0
and the dummy share the central diagonal, so bit 0 is half a pitch off the
centre in each direction. The vdp and vdn buses are mirrored in x but lie
9.8 um apart in y. Every wire of the pair's DC path stays within the
estimated electromigration limits at VPA 0.8 V at every corner, the
highest current being at ss_cold (HAUDO Design Notes, section 6). The plot comes from doc/plots/layout_plot.py.

.. image:: plots/haudo_core_layout.png

haudo_fine_bank measures 148.9 um by 192.8 um (28698 um2) and its
extraction holds 2108.1 fF of wiring capacitance
(signoff/haudo_fine_bank.toml, which passes DRC, LVS and extraction). Its 63 units and one dummy sit in an
8 x 8 array, each unit with its four MIMs of 2.8 um by 2 um on a spine,
its switch between the MIM pairs and its two plate strings of 11
res_high_po segments beside them. Consecutive codes are spread over the
array by a bit-interleaved table, so that every four codes cover the four
quadrants. Neighbouring rows are mirrored and share their drain lines,
vdp on the even row boundaries and vdn on the odd ones, fed from trunks on
opposite sides of the array, so that the two nets never run side by side.
The lines are 0.6 um of metal4 and the trunks narrow below each line to
its current (about 55 uA RMS a unit at the top code, an estimate). The fine lines leave on
metal2 tracks at the top and bottom edges, and the side that faces the
core is the top.

.. image:: plots/haudo_fine_bank_layout.png

haudo_bias measures 98.0 um by 102.5 um (10044 um2) and its extraction
holds 404.7 fF of wiring capacitance (signoff/haudo_bias.toml, which passes
DRC, LVS, extraction and its own settling row). The replica's eight
fingers are interdigitated with the partner XMk in one guard ring, with a
dummy at each end, the trim segments stand in one row with a dummy at each
end, and the start-up, enable and cascode devices sit in one row with su,
enb and pg on the tracks nearest to them, because 12 fF of wiring on su
had slowed the settling from 65 to 110 ns. The VGB and vpl decoupling MIMs
are at the top.

.. image:: plots/haudo_bias_layout.png

7.1 Logic
---------

haudo_ctrl goes through the stock OpenROAD flow for sky130_fd_sc_hd (`make
pnr`, flow/config.mk) with REFCLK at 32 MHz, DIVOUT at 100 MHz and
TEST_SCK at 10 MHz as asynchronous clocks, timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a
5% derate. No Liberty of the kit goes above 1.95 V. The routed block holds
852 cells (104 flip-flops and one clock gate) in 8167 um2 of cell area on a
die of 23342 um2. The figures of the flow bench are in the table of
section 4. REFCLK reaches the test logic through the kit's clock gate
(sky130_fd_sc_hd__dlclkp_1), which opens only while a test runs, so a
running reference costs the sleeping macro about 0.4 uA at ff_hot instead
of about 120 uA (OpenSTA estimate at tt without the gate).

8. Status
=========

Every row of the specification is built and measured: the whole macro with
its logic at every corner with the core, the fine bank and the bias
extracted, the model and its agreement with the transistors, the
production test against the model, the reset test on the routed netlist
and the logic flow. The items still open stand in signoff/pending. The
drawn fine bank misses its own row, 90 fF at code 0, with 147.2 fF at tt,
and spends about 48 MHz of the top of the band against the 15 MHz that
the architecture allows it, which the cut of C3 gives back. The VPA decoupling takes about 0.16 mm2 of
MIM, most of it a damped bank that keeps the bench's 1 nH supply from
ringing, and the ripple at the centre tap exceeds the 10 mV aimed at in
peak-to-peak terms. The prescaler's first stage relies on the buffer
holding its clock low in power-down, and the buffer's phase margin is
measured on a copy of its input stage.
