.. ===========================================================================
.. design_notes.rst  Design decisions and failures met on the way
.. ===========================================================================

====================
HAUDO Design Notes
====================

1. Signal path
==============

The pair M1 and M2 (nfet_01v8_lvt, 128 fingers of 1 um at 0.15 um each)
drives the primary L1 of the six-port transformer. L2 feeds the antenna and
L3 returns the inverted drain voltage to the gates, with its centre tap at
the gate bias VGB. The lumped transformer model splits L1 and L3 at their
centre taps into halves coupled by 0.8 and rescales the cross couplings so
that every differential inductance and mutual is exactly the specification's.

2. Tank member
==============

The loop oscillates where the transimpedance Z31 from drain current to gate
voltage is real, so the tank was solved on the phase of Z31. The plan's
member (C2 4.6 pF, C3 0.16 pF) was solved again at first and reproduced its
figures at 2.44 GHz (R_P1 66 ohm, Z31 55 ohm), but it also has zero-phase
frequencies near 3.78 GHz (Z31 23 ohm) and 5.36 GHz (Z31 178 ohm, three
times the gain of the wanted mode), where L3 resonates with its own small
C3. A scan of C2 and C3 found members with one zero-phase frequency of the
right sign below 10 GHz. The chosen member is listed below. Its figures come
from a linear solve of the specification's lumped transformer with a 50 ohm
load and ideal capacitors, made while the tank was chosen and not kept in
the project; the tank bench (bench/tank.sp) checks the member with the real
devices at every corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - C2 (MIM across L2)
     - 2.8 pF
   * - C3 differential, gates and buffer included
     - about 0.42 pF (0.32 pF of MIM)
   * - C1 at 2.44 GHz
     - 0.67 pF differential
   * - R_P1 at 2.44 GHz
     - 103 ohm differential
   * - Z31 at 2.44 GHz
     - 126 ohm
   * - abs(Vg/Vd)
     - 1.22
   * - eta_M (power to the antenna over tank power)
     - 0.62
   * - upper drain-impedance peak
     - 6.69 GHz, 2.74 times the carrier
   * - other zero-phase frequencies up to 10 GHz
     - 6.39 GHz with the opposite sign, which cannot oscillate
   * - C1 range
     - 0.15 to about 1.05 pF differential

MIM moves by about 11% at the cap corners, and C2 and C3 move with it, so
the bank was sized on the frequencies of the whole tank at cap high and cap
low. With a coarse LSB of 60 fF differential and 63 fine units, the loop
bench (bench/tank.sp, AC with the loop broken, schematic) gave 2.559 GHz at
code (0,0) at ss with cap high and 2.370 GHz at code (15,63) at ff with cap
low, and no second zero-phase point up to 10 GHz at tt.

3. Design failures
==================

Each failure met while the first circuit was built is listed with its cause
and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The plan's tank starts at 5.35 GHz.
     - L3 with 0.16 pF resonates near 5.3 GHz, where Z31 is real with the
       same sign and three times the wanted gain.
     - New tank member (section 2), and a row on the largest loop gain at an
       unwanted zero-phase frequency.
   * - Loop gain 0.3 at a VGB of 0.62 V.
     - Fingers of 1 um have a higher threshold than the 5 um device the
       plan's figures came from, so the pair idled near 0.3 mA.
     - Pair doubled to 128 fingers; VGB from the replica tracks the narrow
       finger's own threshold.
   * - Code (15,63) at ff with cap low stayed at 2.46 GHz.
     - C2 and C3 are MIMs too and move the whole tank at the cap corners.
     - Coarse LSB raised from 48 to 60 fF differential.
   * - d_cosim hung, then gave wrong bits.
     - The Icarus shim of d_cosim reads a port wider than 32 bits wrong
       (64 bits) or hangs (65 bits).
     - The wrapper sends the outputs as 32-bit slices (now 74 outputs as
       slices of 32, 32 and 10).
   * - The bank lines were shorted to the code pins.
     - SPICE names are case-blind, so the internal net coarse3 was the pin
       COARSE3.
     - Analog-side nets of the top level carry the prefix i_.
   * - The operating point failed and the first 3 ns took 48 s.
     - The fine units' mid plates have no DC path, and the start-up noise
       source changed level every 5 ps.
     - rshunt of 1e12 ohm in every run; noise samples held for 50 ps.
   * - Measurement code read a file called t_end.
     - In the ngspice control language a bare < or > redirects, even inside
       a let expression.
     - Relational operators written as lt, gt, ge, le.
   * - HD2 could not be computed after linearize.
     - linearize opens a new plot, and vectors of the old plot are gone.
     - The DFT window is carried across as variables.
   * - Every output read unknown in the reset test.
     - Icarus returned true from $isunknown on a wide concatenation of known
       bits.
     - The reset test checks the reduction XOR against x, and checks that
       check on a known unknown bit first.
   * - Total supply power 12.67 mW at tt (tx bench, schematic), over the
       12 mW limit, with +6.0 dBm out.
     - The bias string gave 35.5 uA in the replica, and the pair of 128
       fingers mirrors it about 170 times, so the pair idled near 6 mA a
       side and conducted over most of the cycle.
     - Bias string units lengthened from 11 to 21 um, so the replica
       carries about 0.55 of its former current. Total power 11.77 mW,
       +5.6 dBm at 2.445 GHz (tx bench, tt, schematic). The loop gain at
       ss_cold fell to 1.43 to 1.53 (tank bench).
   * - Division ratio 32.56 at code (15,0) in the range bench at tt.
     - A coarse step settles in about 25 ns, because each unit's plates
       recharge through 40 kohm against 120 fF, and the carrier and DIVOUT
       were measured over different windows.
     - 30 ns of settling after the coarse step, and the carrier measured
       over the 64 cycles that start with the DIVOUT window.
   * - A second transient in one ngspice process hung, or ran with the logic
       disconnected.
     - d_cosim does not restart its Icarus simulation after reset or a new
       analysis.
     - The tx search and the phase-noise estimate are command benches that
       start one ngspice process per run.
   * - Bias trim covered only 0.69 to 1.46 times the nominal current.
     - The header and trim switches (4 um) had 1 to 2 kohm of on-resistance
       against 3.7 kohm resistor units.
     - Switches widened to 16 um and five units for the top bit.
   * - Bias power-down current 0.70 uA at ff, 85 C.
     - A minimum-length pfet_01v8 leaks 57 nA/um there.
     - Header and trim inverter PMOS at 0.25 um length (2 pA/um).
   * - VGB settled in 97.5 ns at code 0 at ss_cold.
     - 2 pF at VGB against the replica's output resistance.
     - VGB decoupling cut to 1.6 pF (84 ns).
   * - A single damped 30 pF on VPA rang back 91%.
     - The bench's 1 nH and 30 pF resonate near 0.9 GHz with little loss.
     - 29 pF of plain MIM for the 2f0 ripple plus 273 pF behind 3.9 ohm for
       damping.
   * - The buffer's clock stuck at ss_cold, 3 GHz.
     - At ss and -40 C the two thresholds of the standard devices add up to
       more than 1.62 V, so an inverter held at its trip point sits in weak
       inversion.
     - nfet_01v8_lvt in the two input inverters, power-down by pulling the
       bias node low through a transmission-gate feedback.
   * - Clock high time 25% at ss_cold, 3.4 GHz.
     - The driver's pull-up was too weak at ss and -40 C.
     - P to N ratio of 3 in the driver and a lighter first TSPC stage.
   * - t_bias printed for a drifting node and for an EN that never rose.
     - The settling measure did not check that the node had settled or that
       EN had risen.
     - Both are checked before the figure is printed.
   * - An off coarse switch saw 2.51 V and an off fine switch 2.37 V from
       plate to gate at ff_hot, VPA 0.8 V.
     - The off plates were biased at VDD and swung with the drains.
     - Coarse plates driven from VPA or vpl by plate drivers in the core,
       fine plates at vpl. Largest reading 1.90 V (stress bench, ff_hot,
       VPA 0.8 V, core extracted).
   * - Off-step coarse plates 0.37 V short of VPA 25 ns after a code step
       at ss_cold.
     - The low-threshold pull-ups of the plate drivers get only VPA, 0.6 V,
       of gate drive.
     - Pull-ups widened four times (0.11 V short after 25 ns).
   * - vpl rose to 0.34 V on a full coarse step and took 110 ns to recover.
     - 7 uA through the vpl divider against 2 pC of plate charge.
     - Divider at 28 uA with 1 pF, a time constant of about 19 ns.
   * - The range bench read code (0,0) at ss_cold as 2.5928 GHz with a
       division ratio of 31.956.
     - Its window opened before start-up had ended and ran past the next
       fine step.
     - The codes run (15,63), (15,0), (0,0), (0,63), each window is
       measured only once the amplitude has settled within 2%, and a
       window that runs past the next code change is void.
   * - The drawn core put the top of the band at 2.456 GHz at ss_cold
       (core bench, extracted), under the 2.485 GHz limit.
     - Extracted capacitance of the 1 um fingers, the drain and gate
       straps and the plates, about 3.5% of frequency; the schematic had
       also lost its 6 fF bottom-plate estimates, which LVS cannot carry.
     - C3 cut from 0.32 to 0.27 pF (8.0 um halves). 2.540 GHz at ss_cold
       (range bench, core extracted).
   * - The macro did not start inside the tx window at ss_cold and 85 C
       once C3 was cut (loop gain 1.02 at the 2.44 GHz code, core
       extracted).
     - The resistor string set the replica current as (VDD - VGB)/R, so
       the pair's gm fell by a third from tt to ss_cold at 85 C.
     - Constant-gm reference with a cascoded multiple of the replica and
       a trimmed source resistor. Loop gain 1.20 to 1.35 there, tt power
       unchanged.
   * - The constant-gm reference held a second state near 1 uA at ss,
       -40 C and 1.62 V.
     - The start-up device tied pg to VGB, which stacked the PMOS and
       replica diodes across VDD.
     - The start-up device pulls pg to VSS while VGB is low.
   * - The pair's gm moved 9% over the VDD range.
     - The drain of XMk followed pg, so its DIBL varied with the supply.
     - XRx and the cascode XMc hold XMk's drain near 0.15 V.
   * - VGB was still 2% low 300 ns after a forced start state.
     - A start-up release device of w 4 um let go too early.
     - Release device at w 1 um.
   * - tx voided its run at ss_cold and 85 C with the amplitude still 4.6%
       short across a window from 105 ns.
     - VGB approaches its final value slowly there, so the amplitude
       keeps growing after t90.
     - The tx window starts at 130 ns.
   * - The clean-clone sign-off run took 217 CPU minutes, over the 200
       aimed at; tx took 127 of them at 177 ns a run.
     - Every tx run waited for the slowest corner's start-up, and the
       bias benches ran at a 20 ps largest step.
     - tx measures from 80 ns at the typical and fast process and from
       130 ns at the slow one (197 CPU minutes in the next clean-clone
       run). Then the core bench measures from 100 ns instead of 150 ns
       (2.5398 GHz at ss_cold either way), the startup run ends at
       120 ns instead of 150 ns (t90 44.662 ns at ss_cold either way),
       the bias bench runs the VPA step alone at 20 ps and the rest at
       0.5 ns (ring-back 4.98%, VGB 66.70 against 66.75 ns at tt), and
       bias_start runs at 0.2 ns (same figures to 0.01 ns).
   * - The clean-clone run of 1309c5f, with those cuts, took 222 CPU
       minutes; tx alone took 118 against 86 for the same 20 runs in the
       run before.
     - The CPU time of the same runs moves by a third from one clean-clone
       run to the next on this machine, and the antenna's thermal-noise
       source put a breakpoint every 50 ps into every whole-macro run
       (33092 time points in a 127 ns tx run).
     - The benches that measure the settled oscillation (tx, range,
       stress, powerdown, core) start it with seven 1.5 fC kicks instead
       (25593 time points); the startup bench keeps the noise. tt at
       (6,28): +5.398 against +5.397 dBm, 11.340 against 11.339 mW; range
       at ss_cold 2.5387 against 2.5389 GHz; stress at ff_hot 1.8974 V
       either way (signoff sim runs, core extracted).
   * - tt mismatch sample 5 was void in a window from 80 ns, its amplitude
       moving 2.6% (tx, tt, core extracted).
     - VGB settles about 66 ns after EN at tt (bias bench), and the
       amplitude follows it.
     - A run that is still settling at 80 ns is repeated from 130 ns, which
       then holds for the rest of that point's search; at (6,28) the tt
       figures from 80 ns agree with those from 130 ns within 0.01 dB and
       0.2% of power.
   * - Magic drew the core into a generated device cell.
     - ``cellname list self`` returns the selected instance's cell.
     - The script uses ``cellname list window``.
   * - The plate probes of the stress bench were missing from the
       extracted core.
     - Extraction flattens the core and keeps only top-cell labels, and
       Magic rejects / in a label.
     - The plates are named at the core level (xu3_0_sp) in the schematic
       and labelled so in the layout.
   * - DRC capm.8 under the coarse MIMs.
     - A via2 under the MIM layer.
     - Plate contacts moved to the bottom-plate margin.
   * - The gates of a generated two-finger switch were not joined.
     - The generator alternates gate contacts at top and bottom.
     - A poly bar under the bottom pads.
   * - 15.9 fF between the vdp and vdn buses.
     - Buses 1.6 um apart with metal4 under metal5.
     - Buses 5 um apart without metal4 strips (8.6 fF).
   * - The planted fine unit of twice the size was not caught (model
       bench, tt).
     - The fine step is 0.57 to 1.0 MHz over the corners, so a doubled
       unit steps about 1.9 MHz, under the 3 MHz limit.
     - The planted unit is drawn with MIMs of 4 um by 4 um (6.68 fF against
       1.45 fF); fine_step_max then reads 4.27 MHz at tt.
   * - A dead oscillator threshold of 0.1 V in the model was too low at
       ss_cold.
     - The buffer and prescaler alone divided at 0.1 V of gate swing at tt,
       but failed at 0.15 V and worked at 0.2 V at ss_cold (buffer circuit
       at 2.44 GHz, schematic).
     - The model counts a code as dead below 0.2 V at the gates at every
       corner.
   * - Frequencies printed by the model bench's transient had six digits.
     - ngspice's echo rounds to six digits.
     - Frequencies go out through print with numdgt at 10.
   * - Icarus rejected the model's parameter table and network arrays.
     - Icarus 13 has no unpacked structs, associative arrays, array
       arguments to functions or unpacked-array localparams.
     - The network is passed as scalars and the parameter reader uses a
       table of slots.
   * - The model bench's transient ran 214 ns at tt.
     - Windows of 24 cycles in 14 ns.
     - Windows of 20 cycles in 11 ns, 199 ns at tt, with every frequency
       within 0.001%.
   * - A test-mode logic without its window time-out passed every selftest
       case.
     - A DIVOUT that is dead from the start of a window is caught by the
       started flag before the time-out matters.
     - Scenarios that stop DIVOUT in the middle of a window, once restored
       and once for good.
   * - TEST_SDO indexed past the serial word after the 48th bit.
     - The index ran to 48 on a 48-bit word.
     - The word is padded with zeros to 64 bits.
   * - The selftest bench read the last TEST_SDO bit in the time step of
       the last falling edge.
     - A race between the bench's sample and the shift.
     - The bench samples 1 ns after the edge.
   * - A tx window of 27 ns lost the division ratio.
     - Two DIVOUT periods (26.2 ns) after the first DIVOUT edge do not fit
       in 27 ns.
     - The ratio is taken over one DIVOUT period in a 30 ns window.
   * - The routed logic left trim[2:0] undriven, three unknown outputs in
       the gate-level reset test.
     - trim was a bare feed-through of TRIM. Placement removed its buffers,
       and the netlist writer emits nothing for a port-to-port net.
     - trim is TRIM gated by en_rf, which also holds the trim lines low in
       power-down.
   * - With REFCLK running in power-down, the idle logic would draw about
       120 uA at tt (OpenSTA power estimate on the routed netlist).
     - Every REFCLK flip-flop and the clock tree toggled while no test ran.
     - REFCLK reaches the test logic through the kit's clock gate
       (dlclkp), enabled only while TEST, its synchroniser or the
       sequencer is active.
   * - ABC aimed the logic at 31 ps.
     - The installed flow takes the SDC's first period, in ns, as ps.
     - ABC_CLOCK_PERIOD_IN_PS set to 10000, the DIVOUT period.
   * - Yosys's rename was shadowed in the netlist script.
     - Under yosys -import, Tcl's own rename wins.
     - The script calls yosys rename.
   * - The SPICE netlist of the logic came out flat, and its coarse and
       COARSE nets merged.
     - write_spice writes its top module flat, and SPICE names are
       case-blind.
     - The top mark is removed before writing, and the outputs take the
       prefix q_.
   * - The power-down bench took over 20 CPU minutes at ff_hot with the
       routed logic in it, against 1.5 without.
     - The logic's 772 kit cells take about 2.5 CPU minutes to set up in
       ngspice (5 GB of memory) and about 0.4 s a time point, and the run
       had 300 ns at a 0.5 ns step.
     - The logic runs on its own beside the analog run, 100 ns at a 2 ns
       step with the current averaged over two REFCLK periods (powerdown
       at ff_hot: 0.733 uA analog and 0.427 uA logic, 6 minutes).
   * - The clean-clone run of c81174b would have taken .ci/run past CI's
       120 minutes (spec check 60.5 minutes, then the faults).
     - The same benches took 4.5 to 5 s of CPU per simulated ns against
       1.9 to 2.6 s in the runs before, and the fine-unit fault reran the
       model bench at three corners two cores at a time, in two rounds of
       about 20 minutes.
     - The fine-unit fault runs with --release only (signoff/pending), and
       the two sign-off configurations run side by side.
   * - The clean-clone run of 0d7add4 still took 311 CPU minutes for the
       macro's spec check (tx 159).
     - Magic's extraction of the drawn core writes every finger as a
       device of its own (272 nfet_01v8_lvt, 60 pfet_01v8_lvt and 36
       nfet_01v8 fingers against 25 devices in the schematic), and every
       whole-macro run evaluated them all.
     - ``make core-gds`` extracts the core flat in Magic and
       layout/merge_fingers.tcl merges parallel fingers into one device,
       keeping every capacitor. Both configurations simulate that netlist
       (``extracted``), and tests/test_core_extract.tcl holds it to
       signoff's own per-finger extraction (gate width, junction area and
       capacitance on every named net). The clean-clone ``.ci/run`` of
       d0d9934 then took 21.5 minutes and 92 CPU minutes in all, every
       fault included.
   * - The first merge, one instance of the summed w with nf fingers (w=128
       nf=128 for each side of the pair), matched the fingers at tt to
       0.002 dB in Pout but moved the band top at ss_cold from 2.5396 to
       2.5354 GHz (core bench) and the lowest Pout from +3.85 to
       +4.17 dBm.
     - The kit scales its corner shift of the threshold with the
       instance's w, (0.017 x 7/w + 0.983) for nfet_01v8_lvt, so a
       w=128 instance shifts about 30% less at ss and ff than the 1 um
       fingers that are drawn.
     - Each merged device keeps the finger's w and takes mult and m equal
       to the finger count, with the fingers' mean junction areas. mult
       keeps its mismatch at that of the fingers' mean, since the kit
       scales it with 1/sqrt(l w mult). The core bench at ss_cold then
       read 2.5396 GHz again (``signoff sim``), and a test holds eight
       fingers and their merge to 0.2% in drain current at ss and ff.
   * - A part with every fine line stuck, or with its fine decoder
       reversed, passed the production test.
     - TEST_PASS judged only the counts at (0,0) and (15,63) against the
       band edges, and both stay inside them when the fine bank is stuck
       or reversed. On the tt example set, the selftest bench with the RTL
       of revision 2df7f86 read 2661, 2661, 2173 and 2173 with the lines
       stuck off and 2572, 2661, 2112 and 2172 with the decoder reversed,
       and the logic passed both.
     - TEST_PASS also asks that the count at (0,0) exceed the count at
       (0,63), and the count at (15,0) the count at (15,63), by at least
       20. Selftest cases with the lines stuck off, stuck on and the
       decoder reversed must fail the part, and two cases read a span of
       exactly 20 and 19 at coarse code 15.
   * - The model's fine_reversals could not fail.
     - The bank deck drove the 63 fine lines from thermometer levels
       computed in the deck, so each code added one unit whatever the
       RTL decoder did.
     - The model bench runs haudo_ctrl in Icarus and sets each line to
       the decoder's level at every code before its AC run.
       tests/test_model_decoder.tcl runs that deck on a stand-in bank and
       finds no reversal from the RTL and 256 from a copy with FINE[0] and
       FINE[1] swapped at the decoder. A copy with two decoder outputs
       swapped would still add one identical unit a code, so it cannot
       show as a reversal.
   * - The production test on a corner's fresh parameters could not fail
       a part that misses the band.
     - The model bench's test run gave the selftest bench no verdict
       label, so it only checked that TEST_PASS agreed with the model's
       own verdict, pass or fail.
     - The run expects a pass with no dead code. tests/test_selftest.tcl
       shows a band short at the top, a stuck fine bank and a dead part
       each counting at least one failure.
   * - The model counted a fine bank with every line stuck as a dead
       oscillator.
     - The amplitude between the outer codes is shared by the fine bank's
       swing, and a bank with no swing divided by zero.
     - A bank with no swing takes a fine share of zero.
   * - At the currents of the stress run in section 6, the first drawn
       core's VSS strap (metal4, 2.0 um) carried 10.0 mA/um and each
       drain's bus and riser (metal5, 1.6 um) 6.3 mA/um, against the
       estimated limits of 1.5 and 2.3 mA/um.
     - The wiring was sized for capacitance alone, and every segment of
       the pair's path carried its whole DC current on one narrow layer.
     - Buses and risers of 4.8 um, wide column lines and straps, the VSS
       bar on metal3 and metal4, a 9 um strap on metal4 and metal5 and
       via arrays across every line (section 6).
   * - The tt mismatch samples drew 10.94 to 12.20 mW against the 12 mW
       limit of total power (tx, eight samples, revision 2df7f86).
     - The replica that sets the pair's current was one finger of 1 um by
       0.15 um, and its threshold mismatch moved the pair's current by
       10 to 15% per sigma.
     - Replica of eight pair fingers (w 1 um with mult and m of 8, as the
       merged core writes the pair) with a shorted dummy at each end,
       mirror ratio 16 so that the XMk side keeps its 10 uA, and XRx
       eight times as wide. The samples then drew 11.26 to 11.62 mW
       (section 5). The bias draws 175 uA from VDD at tt instead of
       32 uA, which adds 0.26 mW to the total.
   * - VGB took 143 ns to settle at tt with the eight-finger replica (bias
       bench, limit 100 ns).
     - The 16:1 mirror at l 2 um put about 2.2 pF of gate on pg, which
       slowed the loop.
     - Mirror at l 1.25 um (5 um reference, 80 um output), 65 ns. The
       short mirror's output rises with its drain voltage and lifted the
       pair's idle current by 1.2% at tt, so the trim units went from
       2.34 to 2.37 um.
   * - VGB rose 148 mV above its final value after EN at tt, against
       77 mV with the single-finger replica.
     - The start-up device pulls pg to VSS, and the 16:1 mirror, fully on,
       charged VGB far faster than the old 2:1 mirror.
     - Start-up device XMsu3 at l 1.5 um instead of 0.5 um. The overshoot
       is 74 to 78 mV at the three corners (29 to 127 mV before) and every
       forced start settles within 73.5 ns (bias_start).
   * - The startup bench could print a t90 for a carrier that was still
       growing at the end of its run.
     - The final amplitude was the peak over 110 to 120 ns, taken as
       settled without a check, so a slow start read a t90 under 120 ns.
     - t90 is printed only when the amplitude stays within 2% over the
       last 20 ns and the 5 ns before them (the settled test of the other
       benches), with tests on known envelopes, and an own row runs the
       figure at -40 and 85 C at every corner. At ss and 85 C, the slowest
       point, the amplitude is within 0.2% of its final value from 100 ns
       (one 240 ns run), so the run stays at 120 ns. t90 there is 46.6 ns
       (startup bench, revision 390fa23, core extracted).
   * - The kit's generator would not draw the bias schematic's 1 um and
       8 um res_high_po.
     - The generator draws res_high_po only 0.35, 0.69, 1.41, 2.85 and
       5.73 um wide.
     - Trim units 1.41 um, plate rail 0.69 um and XRx 5.73 um wide, each
       with the length that keeps its resistance, on the 0.01 um grid that
       Magic extracts.
   * - The drawn bias script stopped inside the kit's MOSFET generator.
     - A drawing helper named snap replaced Magic's own command, which the
       generator calls.
     - The helper is named on_grid.
   * - LVS found ends of XRx and of the plate rail open.
     - Resistor pad centres fell between 5 nm grid points, a 0.26 um via1
       box was rounded to 0.255 um and Magic wrote no cut.
     - Pad and wire centres snap to the 5 nm grid before drawing.
   * - LVS found two resistor ends missing from vss.
     - The dummy segments and XRl2 were linked to a point 0.05 um inside
       the guard ring, whose metal1 starts 0.1 um in.
     - The links run 0.3 um into the ring.
   * - The bias MIMs broke capm.2b, capm.11 and m3.6.
     - The top plate's metal3 landing sat 0.4 um below the bottom plate
       and was under the metal3 minimum area.
     - The landing is 1.8 um below the plate and 0.6 um square.
   * - Gates under 0.36 um long broke m1.6.
     - The generator's unused top gate pad alone is 0.29 by 0.23 um.
     - Those pads are joined by a metal1 wire. Longer gates such as XMpa's
       keep the bare pad, which keeps capacitance off pg.
   * - The replica's guard ring came within 0.07 um of the outer gate and
       drain vias (m1.2, m2.2).
     - The ring was drawn 0.3 um inside the group's extent.
     - The ring sits on the extent.
   * - The first drawn bias settled in 110 ns at tt against 65 ns on the
       schematic (bias block bench, limit 100 ns).
     - About 12 fF of wiring on su, which roughly doubles its load and
       which only the weak XMsu1 charges, then the wiring on enb and pg.
     - Start-up, enable and cascode devices in one row, with su, enb and
       pg on the tracks nearest the devices. VGB then settles in 79 ns at
       tt and 93 ns at ss_cold (bias configuration, revision 151da54,
       bias extracted).
   * - The merge left the core's pull-up pfets without schematic names.
     - The schematic's finger width was computed by integer division
       (w 10 over nf 4 gave 2).
     - Floating-point division, with a test case on it.
   * - The first drawn fine bank broke capm.2b and capm.11 at 128 via
       pads between the MIM pairs, m3.6 at the landing pads, poly.9,
       rpm.3, rpm.7 and npc.2 between the switch and the resistor, and
       LU.2 and licon.9 at the taps.
     - Metal3 must keep 1.2 um from a bottom plate and 1.34 um from capm,
       and the substrate ring alone left switches over 15 um from a tap.
     - The switch-node stacks land on the first resistor heads, 1.2 um
       clear of the spine, landing pads are 0.6 um by 0.42 um, the switch
       sits in the gap between the MIM pairs, and every unit has its own
       tap 0.15 um clear of the gate contact.
   * - LVS left 126 switch nodes of the fine bank unmatched once the
       resistor block was split in two.
     - The switch's drain and source no longer reached the moved string
       heads.
     - Metal1 risers join them.
   * - Whole-macro runs took 3.7 times as long with the drawn fine bank
       (range at tt, 1324 s against 358 s of CPU).
     - Signoff's extraction writes each plate string as 11 segments, 1408
       in all, each with the kit's own end capacitance and a node between
       each.
     - make fine-gds merges each string into two sections of 3 and 8
       segments (layout/merge_series.tcl), the netlist that the macro's
       benches read, 13% slower than the schematic. One section a string
       read 16% high at code 0, because a 100 kohm string is
       electrically long at 2.44 GHz, and the two sections read 2.7% above
       Magic's own netlist.
   * - The drawn fine bank read 126.6 fF at code 0 at tt against 59.9 fF
       on the schematic with its estimates, and put the top of the band at
       ss_cold at 2.488 GHz (range, core and bank extracted), 39 MHz lower
       and 3 MHz above the limit.
     - The plate strings set a 139 um by 155 um array, whose drain wiring
       put 57 fF on vdp to ground, and the mid plates and switch nodes
       carried about twice the schematic's estimates.
     - Not mended in the drawing (doc/attempts/fine_bank_floor.rst and
       signoff/pending). C3 was cut from 8.0 um to 7.5 um halves, which
       also gives back the 12 MHz that the core's widened wiring took.
   * - fine_overlap read 0.870 at tt and 0.758 at ff_hot with the drawn
       fine bank (model, revision bfa275e), under the limit of 1.0.
     - The mid-plate and switch-node wiring raise the code-0 capacitance
       more than the code-63 one, so the span fell from 91 fF on the
       schematic to 72.5 fF at tt.
     - MIMs of 2.8 um by 2 um in every unit. The span is 111.4 fF at tt
       and 86.2 fF at ff_hot (fine bench, revision 5b34a63), and the code-0
       capacitance 145.9 fF at tt.
   * - Magic moved the fine bank's vpl and vss labels off their nets.
     - The labels landed on vias.
     - The labels sit beside the vias.
   * - The fine bench's second AC run lost the code-0 figure.
     - After reset, a second AC run no longer sees the first run's let
       vectors.
     - The code-0 figures are read back from the first plot (ac1).
   * - The model bench stopped at ss_cold with c_fine_54_ff missing
       (clean-clone run of 9c6c79e), and every model row there gave no
       value.
     - The operating point of fine code 54 needed gmin stepping, and
       ngspice's note about it, written to stderr, landed inside the
       figure's echo line, because both streams shared one pipe.
     - Side-by-side runs keep stderr in a file of its own (NAME.err), and
       the figures are read from stdout alone.

4. Crossed corners
==================

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, through a private configuration
that adds these corners to the locked three (``signoff sim``, core
extracted, other blocks schematic). The crossings are ss at 85 C, ff at
-40 C, ff at 85 C with VDD 1.62 V and VPA 0.6 V, ss with res and cap low,
ff with res and cap high, and for the buffer and prescaler the skewed
corners sf and fs at 1.62 V and both temperature ends. The buffer bench
was run in a copy that also drives the prescaler at 2.2, 2.6 and 3.0 GHz
and reads the division ratio. No block stopped working and no row was
missed. The bias settling at ss, 85 C comes closest to its limit.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Crossing
     - Bench
     - Figures
   * - ss, 1.62 V, 85 C, res and cap high
     - buffer
     - PM 84.0 deg, t_bias 17.8 ns, division 32.00 at 2.2 to 3.0 GHz
   * - ff, 1.98 V, -40 C, res and cap low
     - buffer
     - PM 95.2 deg, t_bias 9.2 ns, division 32.00
   * - ff, 1.62 V, 85 C, VPA 0.6 V, low
     - buffer
     - PM 94.0 deg, t_bias 10.9 ns, division 32.00
   * - ss, 1.62 V, -40 C, res and cap low
     - buffer
     - PM 78.0 deg, t_bias 9.1 ns, division 32.00
   * - ff, 1.98 V, 85 C, res and cap high
     - buffer
     - PM 96.4 deg, t_bias 16.8 ns, division 32.00
   * - sf and fs, 1.62 V, -40 C and 85 C
     - buffer
     - PM 85.9 to 90.6 deg, t_bias 12.0 to 14.7 ns, division 31.999 to
       32.001
   * - ss, 85 C
     - tank
     - loop 2.605 / 2.090 GHz at (0,0) / (15,63), loop gain 1.20 to 1.35,
       no spurious mode
   * - ff, -40 C
     - tank
     - 2.904 / 2.366 GHz, loop gain 1.65 to 1.70, no spurious mode
   * - ff, 1.62 V, 85 C, VPA 0.6 V
     - tank
     - 2.899 / 2.365 GHz, loop gain 1.50 to 1.64, no spurious mode
   * - ss, res and cap low
     - tank
     - 2.893 / 2.364 GHz, loop gain 1.66 to 1.77, no spurious mode
   * - ff, res and cap high
     - tank
     - 2.615 / 2.090 GHz, loop gain 1.31 to 1.43, no spurious mode
   * - ss, 85 C
     - bias
     - t_vgb 98.4 ns (limit 100), trim 0.60 / 1.55, no reversal, VPA
       ring-back 8.9%
   * - ff, -40 C
     - bias
     - t_vgb 67.6 ns, trim 0.58 / 1.68, ring-back 6.7%
   * - ff, 1.62 V, 85 C, VPA 0.6 V
     - bias
     - t_vgb 62.3 ns, trim 0.59 / 1.60, ring-back 5.6%
   * - ss, res and cap low
     - bias
     - t_vgb 45.0 ns, trim 0.57 / 1.67, ring-back 6.5%
   * - ff, res and cap high
     - bias
     - t_vgb 78.2 ns, trim 0.61 / 1.59, ring-back 8.9%

The tank figures are small-signal loop frequencies. The large-signal
oscillation runs about 2.5% lower, so the band at the crossings with
opposite passives lies inside the band of the locked corners. The tx, range
and startup benches of the whole macro were not run at the crossings.

The bias figures above predate the eight-finger replica. With it, the bias
bench reads t_vgb 61.1 ns, trim 0.61 / 1.53 and ring-back 8.9% at ss,
1.62 V, 85 C with res and cap high, and 69.8 ns, 0.59 / 1.65 and 6.7% at
ff, 1.98 V, -40 C with res and cap low (``signoff sim`` of the bias bench
at ss_cold and ff_hot with the temperature swapped, revision d6fe070). The
top of the trim range at ss and 85 C is then closest to its limit of 1.5.
The startup bench now runs at -40 and 85 C at every corner in its own
row.

5. Mismatch
===========

The range bench ran once at tt with eight fixed-seed mismatch samples
(``signoff sim signoff/haudo.toml range --corner tt --samples 8``, core
extracted, 76 CPU minutes). The top of the band spread from 2.6542 to
2.6649 GHz (sigma 4.0 MHz, nominal 2.6611 GHz) and the bottom from 2.1749
to 2.1806 GHz (sigma 2.1 MHz), against margins of 176 and 220 MHz, and
every division ratio was 32.000. The spread takes far less than a quarter
of either margin, so no mismatch row was added.

The startup bench ran the same way (``signoff sim signoff/haudo.toml
startup --corner tt --samples 8``, revision 970d999, core extracted,
thermal-noise start). t90 spread from 22.7 to 24.2 ns (sigma 0.46 ns,
nominal 23.2 ns) against a margin of 177 ns, and the frequency after
start-up from 2.6578 to 2.6750 GHz, inside the 2.0 to 3.0 GHz window, so
no mismatch row was added here either.

The tx bench ran at tt with eight fixed-seed mismatch samples before and
after the bias replica grew from one pair finger to eight (``signoff sim
signoff/haudo.toml tx --corner tt --samples 8 --at temp=27 --at
vpa=0.7``, core extracted with its fingers merged, bias and the other
blocks schematic). The first run is of revision 2df7f86 and the second of
d6fe070. The table below lists the total supply power of each sample.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Point
     - One-finger replica (mW)
     - Eight-finger replica (mW)
   * - nominal
     - 11.346
     - 11.611
   * - sample 1
     - 11.139
     - 11.566
   * - sample 2
     - 10.938
     - 11.266
   * - sample 3
     - 11.252
     - 11.628
   * - sample 4
     - 11.429
     - 11.316
   * - sample 5
     - 12.201
     - 11.547
   * - sample 6
     - 11.370
     - 11.327
   * - sample 7
     - 11.677
     - 11.605
   * - sample 8
     - 11.606
     - 11.376

The spread of the samples fell from 1.26 mW (sigma 0.386 mW) to 0.36 mW
(sigma 0.147 mW), and the highest sample from 12.20 to 11.63 mW. The
nominal point rose by 0.26 mW, all of it the replica's extra current from
VDD, so the own row total_power_samples now holds every sample to the
12 mW limit with 0.37 mW to spare. Output power over the samples spread
from +5.19 to +5.75 dBm before and from +5.24 to +5.41 dBm after.

A copy of the bias bench that also reads the pair's drain current (drains
held at VPA, trim code 4) compared the two bias circuits at the three
corners through ``signoff sim``. The table below gives its figures, with
the bias's own VDD current from the bias bench.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - VDD current of the bias (uA)
     - Pair idle current (mA)
     - VGB settling (ns)
   * - tt
     - 31.9 / 174.8
     - 5.053 / 5.061
     - 66.7 / 66.2
   * - ss_cold
     - 24.1 / 130.9
     - 3.416 / 3.374
     - 61.9 / 65.8
   * - ff_hot
     - 42.2 / 232.4
     - 7.422 / 7.494
     - 65.4 / 65.7

Each cell gives the one-finger replica first and the eight-finger replica
second. The trim range at tt moved from 0.590 to 1.630 to 0.598 to 1.609
times the code 4 current.

6. Wiring current
=================

Every wire of the pair's DC path in the drawn core is held to the estimated
electromigration limits that the kit's maintainers give for SKY130
aluminium (the open PDK's table of layer resistances and capacitances,
section on estimated electromigration rules): 0.65 mA/um for metal1 and
metal2, 1.5 mA/um for metal3 and metal4 and 2.3 mA/um for metal5, DC. The
currents come from the stress bench at ff_hot and VPA 0.8 V (``signoff sim
signoff/haudo.toml stress --corner ff_hot``, revision 212a77d, core
extracted), averaged over 60 to 95 ns at code (0,0) and over 135 to 205 ns
at code (15,63). Only the pair draws DC through the windings, so each
drain's current is that of its half of L1, and the pair's ground return is
the sum of the currents in both halves of L1 and L3. The bench prints the
figures below through bench/current_measure.spice, which voids a window
whose two halves differ by more than 5%.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Code (0,0)
     - Code (15,63)
   * - DC current of the vdp drain (M1)
     - 10.02 mA
     - 8.25 mA
   * - DC current of the vdn drain (M2)
     - 10.03 mA
     - 8.26 mA
   * - Ground return of the pair
     - 20.06 mA
     - 16.51 mA

Code (0,0) draws the larger current and sets every row of the next table.
Each drain segment is taken at the larger drain, 10.03 mA. Each device's
four columns hold the same fingers, and the bus drops about 1 mV between
them, so a column carries a quarter of its drain's current (2.51 mA) and
each of the 128 fingers an equal share (0.078 mA). A strap row carries
sideways only the fingers whose contacts lie under the other line's half
of the column: four drain fingers,
or five source fingers where the middle source strip lands beside its
line. The VSS bar returns half of the pair's current on each side of the
axis. Metal3 and metal4 have the same sheet resistance, so the bar's two
layers share its current equally. In the strap, metal5 takes 62% of the
current, by the sheet resistances in the kit's extraction rules (47 mohm/sq
for metal3 and metal4, 29 mohm/sq for metal5).

The table below lists every segment of the pair's current path in the
drawn core, from the drain ports to the VSS port. Currents are from the
stress run above and widths from layout/haudo_core.tcl.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 14 14 10

   * - Segment
     - Layer
     - Width (um)
     - DC current (mA)
     - Density (mA/um)
     - Limit (mA/um)
   * - Drain ports vdp and vdn, and their risers
     - metal5
     - 4.8
     - 10.03
     - 2.09
     - 2.3
   * - Drain buses, riser to first column
     - metal5
     - 4.8
     - 10.03
     - 2.09
     - 2.3
   * - Column drain lines, bus to the four rows
     - metal3
     - 1.9
     - 2.51
     - 1.32
     - 1.5
   * - Drain straps, one a row, sideways
     - metal2
     - 0.6
     - 0.31 (4 fingers)
     - 0.52
     - 0.65
   * - Finger drain contacts, metal1 landing
     - metal1
     - 0.26
     - 0.157 (2 fingers)
     - 0.60
     - 0.65
   * - Finger source contacts, metal1 landing
     - metal1
     - 0.26
     - 0.157 (2 fingers)
     - 0.60
     - 0.65
   * - Source straps, one a row, sideways (neighbouring rows share a
       1.37 um strap)
     - metal2
     - 0.685
     - 0.39 (5 fingers)
     - 0.57
     - 0.65
   * - Column source lines, four rows to the VSS bar
     - metal3
     - 2.23
     - 2.51
     - 1.12
     - 1.5
   * - VSS bar, each half beside the strap
     - metal3
     - 4.6
     - 5.01 (half of 10.03)
     - 1.09
     - 1.5
   * - VSS bar, each half beside the strap
     - metal4
     - 4.6
     - 5.01 (half of 10.03)
     - 1.09
     - 1.5
   * - VSS strap and VSS port
     - metal5
     - 9.0
     - 12.40 (62% of 20.06)
     - 1.38
     - 2.3
   * - VSS strap and VSS port
     - metal4
     - 9.0
     - 7.66 (38% of 20.06)
     - 0.85
     - 1.5

The estimates give no figure for vias. Every via array spans the whole
width of the wire that feeds it, and the table below lists its cuts with the
current through each.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16

   * - Via array
     - Cuts
     - DC current (mA)
     - Per cut (mA)
   * - mcon and via1 on each finger strip
     - 1 each
     - 0.157
     - 0.157
   * - via2, drain strap to drain line, each row of a column
     - 4
     - 0.63
     - 0.16
   * - via2, source strap to source line, each row of a column
     - 4
     - 0.63
     - 0.16
   * - via3, drain line to its bus pad, each column
     - 44
     - 2.51
     - 0.06
   * - via4, bus pad to the metal5 bus, each column
     - 6
     - 2.51
     - 0.42
   * - via3, VSS bar metal3 to metal4 under the strap
     - 207
     - 10.03
     - 0.05
   * - via4, VSS strap metal4 to metal5
     - 30
     - 12.40
     - 0.41

The stress bench runs at VPA 0.8 V at every corner, and ss_cold draws more
than ff_hot, because the pair's mobility is higher at -40 C. In the
clean-clone run of revision 488986f the larger drain carried 10.77 mA and
the ground return 21.45 mA there, 7.4% and 6.9% above the figures of the
table. At those currents every segment still stays within its estimate.
The closest are the metal1 finger landings (0.168 mA, 0.647 mA/um against
0.65), the column drain lines (2.69 mA, 1.42 mA/um against 1.5) and the
drain buses (2.24 mA/um against 2.3). The VSS strap carries 1.48 mA/um in
its metal5 and 0.91 mA/um in its metal4, and the busiest via4 cuts carry
0.45 mA.

The wider wiring adds capacitance at the drains. The extraction of the new
layout (``make core-gds``) holds 1320.3 fF of wiring against 1281.5 fF
before, with vdp to VSS up from 46.3 to 56.8 fF, vdp to vdn from 8.6 to
12.8 fF and vdp to vgp from 8.0 to 10.0 fF. The gate lines sit in the
middle of a 1.4 um gap between the columns, and the axis has 1 um more, to
keep the wide column lines off the gate lines and off each other. The buses
stay 5 um apart. The table below gives the band figures before and after,
every one from the extracted core. The figures before come from the whole
sign-off run of revision d0d9934, the core bench after from ``signoff run
signoff/haudo_core.toml`` at revision 42c71e4, and the range bench after
from ``signoff sim signoff/haudo.toml range`` at each corner, one at a time,
at revision 212a77d.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Corner
     - Before (GHz)
     - After (GHz)
     - Limit (GHz)
   * - band_high_core (core bench)
     - ss_cold
     - 2.5396
     - 2.5277
     - at least 2.485
   * - band_high_core (core bench)
     - tt
     - 2.6611
     - 2.6472
     - at least 2.485
   * - band_high_core (core bench)
     - ff_hot
     - 2.7888
     - 2.7726
     - at least 2.485
   * - band_high (range bench)
     - ss_cold
     - 2.5387
     - 2.5264
     - at least 2.485
   * - band_high (range bench)
     - tt
     - 2.6613
     - 2.6473
     - at least 2.485
   * - band_high (range bench)
     - ff_hot
     - 2.7891
     - 2.7728
     - at least 2.485
   * - band_low (range bench)
     - ss_cold
     - 2.0589
     - 2.0522
     - at most 2.400
   * - band_low (range bench)
     - tt
     - 2.1785
     - 2.1707
     - at most 2.400
   * - band_low (range bench)
     - ff_hot
     - 2.3094
     - 2.3001
     - at most 2.400

The top of the band at ss_cold falls by 12.3 MHz in the range bench (11.9
MHz in the core bench). That is spent from the 54 MHz of band-top margin
which the HAUDO Architecture (section 8.1, One band-top budget) shares
among the blocks still to be drawn, and leaves 41.4 MHz above the limit.

The drawn fine bank carries no DC current, only the displacement current
of its MIMs. At the top code a unit's plates carry about 55 uA RMS
(6.3 fF a side at the fundamental and third harmonic of the drain at
ff_hot, an estimate from the drain swing and not a simulated current), so
each 0.6 um metal4 drain line, which feeds at most 16 units, carries about
1.47 mA/um, and each trunk narrows below every line to the units it still
feeds, all against the estimated 1.5 mA/um of metal4. The lines were
0.45 um wide for the 2 um units, which carried about 40 uA each.

The drawn bias carries the replica current, up to 0.40 mA at ff_hot and
trim code 7 (bias bench, clean-clone run of 9c6c79e), through XMpa, XRx
and the replica. XMpa's drain and source straps are 0.7 um of metal2
(0.57 mA/um), and each half of the replica carries 0.20 mA in straps of
0.32 um (0.63 mA/um), both within the estimated 0.65 mA/um. The pin stubs
from the devices to the metal3 tracks are 0.26 um of metal2, so those of
vdd and vx carry about 1.5 mA/um and those of vgb and vss at each replica
half about 0.77 mA/um, and the 0.3 um metal2 trunks of vdd and vss up to
1.3 mA/um. These exceed the estimate and stand in signoff/pending. A first
widening of the stubs shorted vgb to a neighbouring net and was taken
back.

7. Band-top budget
==================

The HAUDO Architecture (section 8.1, One band-top budget) gave the drawn
fine bank at most 15 MHz of the top of the band at ss_cold, from 2.5387
GHz down to 2.524 GHz. The core's widened wiring (section 6) had already
taken 11.9 MHz, and the drawn fine bank took far more than its share, so
the fixed C3 was cut to bring the top back. The table below lists the top
of the band at ss_cold (range bench, code (0,0)) at each step. The rows
marked trial were single range runs at ss_cold outside CI on a working
copy with only the change named.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Macro
     - Top at ss_cold (GHz)
     - Run
   * - Core extracted before its wiring was widened, C3 halves 8.0 um
     - 2.5387
     - the figure that the architecture's budget starts from
   * - Core widened, fine bank and bias schematic, C3 8.0 um
     - 2.5268
     - clean-clone run of e3578c9
   * - The same with C3 7.9 um
     - 2.5370
     - trial
   * - Fine bank drawn with 2 um units, C3 8.0 um
     - 2.4880
     - range at ss_cold on bfa275e
   * - Fine bank drawn with 2 um units, C3 7.65 um and 7.6 um
     - 2.5210 and 2.5256
     - trials
   * - Fine bank drawn with 2.8 um by 2 um units, bias drawn, C3 7.5 um
     - 2.5266
     - clean-clone run of 9c6c79e
   * - The same with the fine bank's drain lines 0.6 um wide
     - 2.5258
     - clean-clone run of da40111

C3 moves the top by about 10 MHz for each 0.1 um of the halves' side. The
drawn bank with 2 um units cost 38.9 MHz against its 15 MHz share, and the
2.8 um units, which the span over the coarse step needed, about 9 MHz
more. The cut from 8.0 to 7.5 um gives back those and the core wiring's
11.9 MHz, and leaves 1.8 MHz above 2.524 GHz and 40.8 MHz above the
specification's 2.485 GHz. The later consumers of the budget (the
receive pair and the 75 ohm load) must therefore come back from the C3
bank, as the architecture already plans for the load-pull and
receive-mode rows. The cut moves the rest of the macro little. At tt
the macro gives +5.23 dBm, 32.2% and 11.28 mW (tx), against +5.43 dBm,
32.5% and 11.66 mW before the blocks were drawn, the lowest output power
is +2.90 dBm at ss_cold and 85 C (+3.92 dBm before), and the largest
device voltage at ff_hot with VPA 0.8 V is 1.919 V (1.898 V before), all
in the clean-clone run of da40111 against that of e3578c9.
