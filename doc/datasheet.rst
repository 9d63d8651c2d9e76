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

The pair, the coarse bank and the bank's plate drivers form haudo_core, the
drawn core. It is laid out by layout/haudo_core.tcl in Magic from the kit's
device generators and is simulated from its extraction in every bench. The
transformer, the fine bank, the bias, the buffer, the prescaler and the
decoupling are still schematics with estimated wire loads.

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
     - gate-bias trim, code 4 nominal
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
     - the four extreme codes cover the band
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

The figures below come from the extracted netlist of the drawn core with
every other block simulated from its schematic and estimated wire loads.
All come from the whole sign-off runs (`signoff run signoff/haudo.toml`
and `signoff/haudo_core.toml`) that `.ci/run` made in a clean clone of
revision 1848bd6, which ended with 83 tests passed and none failed. Each
is the worst over the corners and points that were run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Figure
     - Worst at
     - Run
   * - Output power into 50 ohm at 2.44 GHz, VPA 0.7 V
     - at least 0 dBm
     - +3.85 dBm
     - ss_cold, 85 C
     - tx
   * - Output power at 27 C
     - at least 0 dBm
     - +5.40 dBm
     - tt
     - tx
   * - Drain efficiency, VPA 0.7 V
     - at least 15%
     - 25.1%
     - ss_cold, 85 C
     - tx
   * - Drain efficiency at 27 C (stretch)
     - at least 25%
     - 32.5%
     - tt
     - tx
   * - Total supply power, VPA 0.7 V
     - at most 12 mW
     - 11.34 mW
     - tt
     - tx
   * - Carrier cycles per DIVOUT cycle
     - 31.9 to 32.1
     - 31.999 to 32.002
     - every point
     - tx
   * - HD2, fixed-seed mismatch samples
     - at most -30 dBc
     - -63.8 dBc
     - tt, sample 3
     - tx, samples 1 to 8
   * - Highest frequency of the four extreme codes
     - at least 2.485 GHz
     - 2.5387 GHz
     - ss_cold
     - range
   * - Lowest frequency of the four extreme codes
     - at most 2.400 GHz
     - 2.3094 GHz
     - ff_hot
     - range
   * - Carrier to DIVOUT ratio at the extreme codes
     - 31.9 to 32.1
     - 31.999 to 32.001
     - ss_cold
     - range
   * - Top of the band, drawn core alone
     - at least 2.485 GHz
     - 2.5396 GHz
     - ss_cold
     - core, own configuration
   * - EN to 90% of final amplitude, code (0,0)
     - at most 200 ns
     - 44.7 ns
     - ss_cold
     - startup
   * - Frequency after start-up, code (0,0)
     - 2.0 to 3.0 GHz
     - 2.540 to 2.789 GHz
     - ss_cold, ff_hot
     - startup
   * - Buffer loop phase margin
     - at least 45 deg
     - 79.7 deg
     - ss_cold
     - buffer
   * - EN to settled buffer self-bias
     - at most 200 ns
     - 14.8 ns
     - ss_cold
     - buffer
   * - Power-down current, both supplies
     - at most 10 uA
     - 0.73 uA
     - ff_hot
     - powerdown
   * - Largest device voltage, pair and bank switches, VPA 0.8 V
     - at most 1.98 V
     - 1.897 V
     - ff_hot
     - stress
   * - Bias trim, code 0 and 7 over code 4
     - at most 0.65, at least 1.5
     - 0.590, 1.616
     - ss_cold
     - bias
   * - VGB settling from EN
     - at most 100 ns
     - 66.7 ns
     - tt
     - bias
   * - VGB settling from a forced state
     - at most 200 ns
     - 74.8 ns
     - tt, supply ramp
     - bias_start
   * - VPA ring-back after a 12 mA step
     - at most 10%
     - 6.3%
     - ss_cold
     - bias
   * - Loop gain at an unwanted zero-phase frequency
     - at most 0.5
     - 0 (none up to 10 GHz)
     - all
     - tank
   * - Phase noise at 1 MHz offset (stretch, estimate)
     - at most -110 dBc/Hz
     - -119.4 dBc/Hz
     - tt
     - pnoise
   * - Fine step, monotonicity and span
     - 0.3 to 3 MHz, none, at least 1
     - not built
     -
     - model (pending)
   * - Model against transistors at mid code
     - at most 0.2%
     - not built
     -
     - model (pending)
   * - Test-mode bench, reset test, setup and hold slack, routing
     - none failed, 0, at least 0, 0
     - not built
     -
     - selftest, flow (pending)

At the typical corner the macro settles on code (6,28) for 2.4398 GHz with
+5.40 dBm out, 32.5% drain efficiency and 11.34 mW from both supplies, and
a drain amplitude of 0.50 V (tx, the same sign-off run). The VPA centre tap
ripples by 16.5 mV peak to peak there. The eight tt mismatch samples draw
9.51 to 11.64 mW. The two plots below come from
doc/plots/make_plots.tcl (schematic, tt) and predate the drawn core.

.. image:: plots/loop_gain.png

.. image:: plots/startup.png

A coarse step settles in about 25 ns, because each unit's plates recharge
through 40 kohm against 120 fF. DIVOUT can give one edge shortly after EN
rises, before the oscillation starts, as the buffer's bias comes up. The
ADPLL must ignore DIVOUT for 200 ns after EN rises, the start-up limit.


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
one count inside the band edges of 2.400 and 2.485 GHz.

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

6. Verification benches
=======================

Every transistor bench instantiates the whole macro with haudo_ctrl running
as RTL in ngspice's d_cosim, feeds VPA and VDD through 1 nH and 0.2 ohm,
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
       target. The run is void when it ends more than 3 MHz away. Over 100
       carrier periods from 80 ns (130 ns at the slow process, or when a
       run is still settling at 80 ns) it measures the frequency, the output
       power at the fundamental (one-bin DFT of RFOUT into 50 ohm), the
       drain efficiency (that power over the power drawn from VPA), the
       total power from both supplies, the division ratio (two DIVOUT
       periods against the carrier period) and HD2 (one-bin DFT at f and
       2f over exactly 100 periods). Nothing is printed unless the carrier
       amplitude stays within 2% over the window.
   * - range
     - Starts once at code (15,63) and steps the pins to (15,0), (0,0) and
       (0,63). Each code is measured over one DIVOUT period and the 32
       carrier cycles that start with it, once the amplitude has settled
       within 2%. The band edges are printed only when every window is
       settled and every ratio lies within 31.9 to 32.1.
   * - startup
     - EN rises at code (0,0), where the loop gain is lowest. The time from
       the EN pin's 50% point to the first RFOUT peak at 90% of the final
       amplitude (the peak over 110 to 120 ns) is reported, with the
       frequency over 40 cycles from 100 ns. A run whose final amplitude
       stays below 0.1 V is void.
   * - powerdown
     - EN stays low and the prescaler's formerly dynamic nodes start at
       mid-supply. The current from both supplies is averaged over 200 to
       300 ns.
   * - buffer
     - The buffer with a 2.44 GHz source through 60 ohm and the prescaler
       as load. Phase margin of the self-bias loop from a Middlebrook
       double injection, and the settling of the bias node after EN.
   * - tank
     - AC of the tank with the loop broken at the gates, at codes (0,0) and
       (15,63). Prints the largest loop gain at any zero-phase frequency
       other than the wanted one up to 10 GHz.
   * - stress
     - The macro at VPA 0.8 V from EN at code (0,0), every bank switch off,
       then at (15,63) from 95 ns, every switch on. Prints the largest
       magnitude of V_GS, V_GD and V_DS of M1, M2 and all 78 bank switches.
   * - bias
     - The bias block with the core's gates as load. EN rises at trim code
       0, then codes 1 to 7 follow. Prints the replica current at codes 0
       and 7 over code 4, the trim reversals, the settling of VGB from EN
       within 1%, and, in a run of its own at a 20 ps step, the ring-back
       of VPA after a 12 mA load step on the decoupling.
   * - bias_start
     - The bias block as in the bias bench, at trim code 0, started three
       times from a forced state: VDD and EN rising together in 20 ns; the
       mirror gate and VGB held at VDD/2 until EN rises; the mirror gate
       held at VSS and VGB at VDD until EN rises. Prints, for each, the
       settling of VGB within 1% of its final value, from EN's 50% point.
   * - core
     - The drawn core alone in its own configuration, with the schematic
       transformer, fine bank, bias, decoupling and buffer around it and no
       logic. Started from EN at code (0,0); the frequency is taken over 64
       carrier cycles from 100 ns once the amplitude has settled.
   * - pnoise
     - Phase-noise estimate from equation 5 of Peng et al. (IEEE JSSC 2017),
       with R_P1, Q_t and the noise factor from AC and .noise of a tank copy
       and the drain amplitude from a transient. ngspice has no periodic
       noise analysis, so this is an estimate.

7. Drawn core
=============

haudo_core measures 99.4 um by 107.2 um (10654 um2) and its extraction
holds 1281.5 fF of wiring capacitance (`make core`, which passes DRC in
KLayout and Magic, netgen LVS and extraction). The pair is drawn as four
rows of eight-finger groups of M1 and M2 interdigitated ABBA, with dummy
columns and one guard ring. The 15 coarse units sit in a 4 x 4 array with
one dummy. Bits 1 to 3 have their centroids at the array centre, and bit 0
and the dummy share the central diagonal, so bit 0 is half a pitch off the
centre in each direction. The vdp and vdn buses are mirrored in x but lie
6.6 um apart in y. The plot comes from doc/plots/layout_plot.py.

.. image:: plots/haudo_core_layout.png

8. Status
=========

The whole macro runs at every corner with its logic and the core extracted.
Not yet built: the real-number model and its bench, the production test
mode and its bench, the logic's flow and the range sweep. They are listed
in signoff/pending. The VPA decoupling takes about 0.16 mm2 of MIM, most of
it a damped bank that keeps the bench's 1 nH supply from ringing, and the
ripple at the centre tap exceeds the 10 mV aimed at in peak-to-peak terms.
