.. ===========================================================================
.. design_review.rst  Faults found in the plan and what covers them
.. ===========================================================================

==============================
HAUDO Design Review Record
==============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in
it. The table below keeps each finding with the failing case, its
severity, the fix and the test or run that covers it. A run named as
pending is listed in signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With C1 0.46 pF, C2 4.5 pF and C3 0.34 pF the drain impedance peaks at
       2.430 GHz but Z31 is real at 2.352 GHz, so the band top fails at
       ss_cold.
     - high
     - Every frequency is solved on the phase of Z31 with the pair and gate
       loads. The solved member is in the design notes, section 2.
     - range at every corner (band_low, band_high); tank bench (loop
       frequency at the extreme codes); model_agreement (model bench, the
       network solved on Z31)
   * - R2
     - A fine unit of one 2 um x 2 um MIM a side steps about 4 fF
       differential, near 5 MHz at the top codes.
     - high
     - Two minimum MIMs in series on each side, about 2 fF differential.
     - fine_step_min, fine_step_max, fine_monotonic (model bench at every
       corner); the planted fault fine_unit_double
   * - R3
     - 0.5 V a drain into 66 ohm needs more tank power than the DC budget
       gives.
     - high
     - One consistent set of numbers for swing, tank power, efficiency and
       total power.
     - tx at every corner (pout, drain_efficiency, total_power)
   * - R4
     - A VDD divider gives VGB 0.675 V at ss_cold against a 0.71 V
       threshold, so no single ratio starts the pair at ss and meets the
       power at tt.
     - high
     - The divider's lower leg is a replica of one pair finger, so VGB
       tracks the threshold and the trim sets the replica current.
     - startup at code (0,0) at every corner; tank bench loop gain
   * - R5
     - About 6.7 mA at 2f0 from the L1 centre tap through the bench's 1 nH
       gives about 0.2 V of VPA ripple.
     - medium
     - haudo_decap on VPA with series damping, and on VDD.
     - hd2 with mismatch samples; the tx bench prints the VPA ripple
   * - R6
     - Benches that drive the bank lines directly would pass a swapped
       complement or a decoder one line short.
     - medium
     - Every transistor bench instantiates the macro with haudo_ctrl as RTL
       in d_cosim, driving its own pins.
     - range through the decoder; function at every corner;
       tests/test_cosim.tcl (levels of all 134 lines at three codes)
   * - R7
     - The CPU time per simulated ns was underestimated and the range
       bench started four times.
     - medium
     - The range bench starts once and steps the codes; the speed is
       measured on the whole macro.
     - CI run time and the measured speed in the README
   * - R8
     - At ss with cap high a search that cannot reach 2.44 GHz stops near
       2.33 GHz and still prints power figures.
     - medium
     - The tx deck prints nothing when its search ends more than 3 MHz from
       2.44 GHz.
     - tx at every corner; tests/test_tx_search.tcl (a code range that
       cannot reach 2.44 GHz)
   * - R9
     - The test mode hangs or passes with DIVOUT dead, a zero count, WIN 0
       or an unconstrained TEST_SCK.
     - medium
     - REFCLK-side timeout, counts bounded to 2000 to 3000, PASS only at
       WIN 3, TEST_SCK constrained.
     - selftest cases (each WIN, DIVOUT dead at one code and at all codes,
       DIVOUT stopped in a window, TEST dropped and RST_N in a window,
       counts at 2399, 2400, 2485 and 2486); the planted fault
       test_pass_off_by_one; the flow constrains TEST_SCK
   * - R10
     - The prescaler's first stage sized at the wrong temperature end
       misses 2.54 GHz at ss, 1.62 V and -40 C.
     - low
     - First TSPC stage sized at ss, 1.62 V and -40 C and checked at 85 C.
     - function (tx at -40 C and 85 C); division at the band edges
       (range)

2. Second review
================

A second reading of the plan raised three more cases. Each was run on the
circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Outcome
     - Covered by
   * - S1
     - The plan's tank (C2 4.6 pF, C3 0.16 pF) has a second zero-phase
       frequency of Z31 near 5.35 GHz with three times the loop gain of the
       wanted mode, so the pair can start there.
     - Held for the plan's tank. The tank member was changed (C2 2.8 pF,
       C3 about 0.42 pF differential with the gate loads), which leaves one
       zero-phase frequency below 10 GHz.
     - row spurious_loop_gain (tank bench, loop broken, both extreme codes,
       every corner)
   * - S2
     - The TSPC prescaler floats in power-down, its dynamic nodes drift to
       mid-supply over milliseconds and draw crowbar current.
     - Held for the plan. EN now forces every prescaler storage node and
       DIVOUT to a static level.
     - powerdown bench, with the prescaler's dynamic nodes started at
       mid-supply
   * - S3
     - No row checks that the prescaler divides by 32 at the top of the
       tuning range.
     - Held for the plan.
     - rows division_band_low and division_band_high (range bench, ratio at
       all four extreme codes); the band figures are voided unless each
       ratio lies within 31.9 to 32.1

3. Review of the first whole circuit
====================================

The first whole circuit was read as a design review: every block netlist,
the benches, the logs of a clean-clone sign-off run and one extra run of the
macro at ff_hot, VPA 0.8 V and code (0,0) with the bank nodes saved. The
table below keeps each case with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - An off coarse switch saw 2.51 V from plate to gate and an off fine
       switch 2.37 V at ff_hot, VPA 0.8 V, because the off plates sat at
       VDD and swung with the drains. An on switch at VDD 1.98 V would also
       exceed 1.98 V by the dip of its plate.
     - high
     - Coarse plates are driven from VPA (off) or vpl, a rail near 0.1 V
       (on), by four plate drivers in the core. Fine plates sit at vpl at
       all times. The fine complement lines are gone from the logic.
     - own row device_voltage (stress bench, VPA 0.8 V, every corner)
   * - C2
     - The range bench measured code (0,0) from 62 ns while start-up at
       ss_cold ends near 84 ns, so band_high and division_band_low were
       taken from a growing oscillation.
     - medium
     - Every window is measured only once the carrier amplitude has
       settled within 2%, and the band figures are void otherwise.
     - range at every corner; tests/test_range_edges.tcl (a growing
       carrier)
   * - C3
     - Total power 11.74 mW at tt, and one tt mismatch sample at 12.06 mW
       against 12 mW.
     - medium
     - Bias string lengthened, so the pair idles at a lower current.
     - total_power (tx at tt, core extracted)
   * - C4
     - tx took the output power from the total RMS of RFOUT, so harmonics
       counted.
     - low
     - Output power and drain efficiency from the fundamental's DFT bin.
     - tests/test_tx_measure.tcl (a strong third harmonic)
   * - C5
     - startup.sp and powerdown.sp read the standard cells from a fixed
       kit path, and the bias check ran by hand with edited corner lines
       and without the kit's start-up settings.
     - low
     - The fixed paths are gone, and the bias bench runs through signoff
       with own rows.
     - bias bench at every corner; tests/test_bias_measure.tcl
   * - C6
     - DIVOUT gives one edge about 5 ns after EN, some 40 ns before the
       carrier starts.
     - low
     - The datasheet tells the ADPLL to ignore DIVOUT for 200 ns after EN
       rises.
     - startup bench (start-up within 200 ns at every corner)

4. Review of the model, test mode, flow and range sweep
=======================================================

The macro with its model, test mode, flow and range sweep (revision
0d7add4) was read as a design review: the layout script and its plot, the
core and bias netlists, the model, the test-mode logic and its bench, the
startup, tank and pnoise decks, the pending list and a clean-clone
``.ci/run``. The table below keeps each case with its fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - About 15 mA at tt returned through a metal4 VSS strap 2.0 um wide
       and each drain's current ran through metal5 buses and risers
       1.6 um wide. At ff_hot and VPA 0.8 V the stress bench reads
       10.03 mA a drain and 20.06 mA in all, so the strap carried
       10.0 mA/um and each bus 6.3 mA/um against the estimated limits of
       1.5 and 2.3 mA/um.
     - high
     - Buses and risers 4.8 um on metal5, wider column lines on metal3,
       the VSS bar on metal3 and metal4, a 9 um strap on metal4 and
       metal5, and via arrays across every line. The highest density is
       2.09 mA/um at ff_hot (metal5, limit 2.3). At ss_cold, where the
       stress bench draws 7.4% more, the metal1 finger landings come
       closest, 0.647 mA/um against 0.65.
     - design notes section 6 (segment table, stress bench at ff_hot,
       revision 212a77d, core extracted); haudo_core configuration (drc,
       lvs, pex, band_high_core 2.5277 GHz at ss_cold); range at every
       corner (band_high 2.5264 GHz at ss_cold); tests/test_current_measure.tcl
   * - D2
     - With every fine line stuck, or with the fine decoder reversed, the
       production test passed the part, because only (0,0) and (15,63)
       were judged against the band.
     - high
     - TEST_PASS also asks that the count at (0,0) exceed the count at
       (0,63), and the count at (15,0) the count at (15,63), by at least
       20.
     - selftest bench (cases selftest_fine_stuck_off, stuck_on, reversed,
       and spans of exactly 20 and 19 at coarse code 15);
       test_mode_at_corner at every corner (smallest fine move 37 counts,
       ff_hot, coarse code 15)
   * - D3
     - The model bench drove the fine lines from levels computed in the
       deck, so fine_reversals read zero whatever the decoder did.
     - medium
     - The bank's AC runs take each code's fine-line levels from
       haudo_ctrl run in Icarus.
     - tests/test_model_decoder.tcl (no reversal from the RTL, 256 from a
       copy with FINE[0] and FINE[1] swapped at the decoder)
   * - D4
     - The replica that set the pair's current was one finger of 1 um by
       0.15 um, and the tt mismatch samples drew 10.94 to 12.20 mW against
       the 12 mW limit (tx, eight samples, revision 2df7f86).
     - medium
     - A replica of eight pair fingers with a shorted dummy at each end,
       a 16:1 mirror so that the other side of the loop keeps its
       current, and a longer start-up pull. The samples draw 11.27 to
       11.63 mW (revision d6fe070). The bias draws 175 uA from VDD at tt
       instead of 32 uA, and the nominal total rises by 0.26 mW.
     - own row total_power_samples (tx at tt, eight samples); bias and
       bias_start rows at every corner; design notes section 5
   * - D5
     - The startup bench took the final amplitude from 110 to 120 ns
       without asking whether it had settled, so a corner still growing
       at 120 ns could read a t90 under 120 ns, and the row never ran at
       ss and 85 C.
     - medium
     - t90 is printed only when the amplitude stays within 2% over the
       last 20 ns of the run and the 5 ns before them. An own row runs
       the figure at -40 and 85 C at every corner. The slowest point, ss
       at 85 C, reads 46.6 ns (revision 390fa23, core extracted).
     - own row startup_time_temperature; tests/test_startup_measure.tcl
       (a carrier still growing or creeping 4% at the end prints no t90,
       a twice-slower envelope is caught)
   * - D6
     - In its good-part mode the model bench's test run passed no verdict
       label, so a corner whose fresh parameters failed the band printed
       zero failures.
     - medium
     - The good-part run expects a pass with no dead code.
     - test_mode_at_corner at every corner; tests/test_selftest.tcl (a
       band short at the top, a stuck fine bank and a dead part each
       count at least one failure)
   * - D7
     - The documents quoted a verdict that no finished run had printed.
       doc/range_sweep.csv came from a revision with local changes. The
       phase-noise deck took 27 C at every corner. The tank bench found
       zero-phase points only at 0 degrees of the unwrapped phase. The
       loop-gain and start-up plots came from schematic runs.
     - low
     - Verdicts are quoted only from a finished run, which is named. The
       range sweep refuses a tree with changes and was rerun on a clean
       revision. The pnoise deck takes the corner's temperature. The tank
       bench finds every crossing of a multiple of 360 degrees and takes
       the wanted mode as the falling point of highest gain between 2 and
       3 GHz. make_plots.tcl reruns the tank and startup decks of signoff
       runs at tt, with the core extracted.
     - tests/test_range_sweep.tcl; tests/test_pnoise_measure.tcl (a known
       RLC tank at -40 and 85 C); tests/test_tank_measure.tcl (a second
       resonator behind a delay of one period, at -360 degrees);
       doc/plots/loop_gain.png and startup.png

5. Findings on the macro's netlist
==================================

The case below was found on the shipped top level.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Through spice/haudo.spice the production test read 129, 2104, 1536
       and 0 against 40 DIVOUT edges, because the bridge's 20 mV band sent
       every input edge through X.
     - medium
     - One bridge threshold, half of VDD.
     - test_mode_counts at every corner
