# HAUDO

HAUDO is a 2.44 GHz function-reuse class-F DCO-PA hard macro in SKY130 for
duty-cycled ZigBee transmitters. One cross-coupled pair of nfet_01v8_lvt
devices is both the oscillator and the power amplifier. It drives the
primary of a six-port transformer whose secondary feeds a 50 ohm antenna and
whose third winding returns the inverted drain voltage to the gates, so the
loop starts only in the lower tank mode and the drain voltage is squared off
by the upper one. The chip's ADPLL tunes it through a 4-bit binary coarse bank
and a 6-bit unary fine bank of switched MIM capacitors, and receives the
carrier divided by 32.

```
          VPA (centre tap, decoupled)                 RFOUT -> 50 ohm antenna
             |                                          |
   +---------+----------+    k1 0.7     +---------------+--+
   |  L1 2.46 nH (Q 8.2) |==============| L2 0.92 nH (Q 5.6)|  C2 2.8 pF
   +--+-------------+----+              +---------------+--+
    vdp           vdn       k2 0.45 / k3 0.37            |
     | coarse bank  | fine bank (63 units)              VSS
     |              | haudo_fine_bank [drawn]
   +-+--------------+-+
   |  M1    x    M2   |<===== vgp, vgn (L3 5.62 nH, Q 5.9, centre tap VGB, C3)
   +--------+---------+   pair, coarse bank and plate drivers: haudo_core [drawn]
            VSS        vgp -> MIM -> self-biased inverter -> TSPC /2 -> /16 -> DIVOUT
                       vgn -> identical dummy load
   VGB <- constant-gm reference around eight replica lvt fingers, 3-bit trim of its
          res_high_po resistor, pulled to VSS when EN is low; vpl = VPA/6
          biases the bank plates: haudo_bias [drawn]
   haudo_ctrl (SystemVerilog): fine decoder, code and enable paths, test ports
```

Blocks marked [drawn] are simulated from their extracted layouts in every
whole-macro bench. The transformer, buffer, prescaler and VPA decoupling
are simulated from their schematics with estimated wire loads.

## Results

The table below lists every row of the specification and of the
project's own checks with its limit, the least, typical (tt, 27 C) and
greatest figure over the corners and points that were run, where the
worst one lies and where the figure comes from. haudo_core,
haudo_fine_bank and haudo_bias are drawn, and every transistor figure comes
from their extracted netlists (parallel fingers and the fine bank's plate
strings merged), with the transformer, the buffer, the prescaler and the
decoupling simulated from their schematics and estimated wire loads. All
figures come from the clean-clone `.ci/run` of revision 4214283, in which
269 project test cases passed and none failed. The configurations
of the macro, the core and the bias ended in SIGNOFF PASS with every
planted fault caught. The fine bank's ended in SIGNOFF OPEN, because its
own row fine_bank_floor is missed (147.2 fF at tt against 90 fF) and
stands in signoff/pending. The datasheet, doc/datasheet.rst, carries the
same table (made by doc/datasheet_rows.tcl).

| Row | Limit | Min | Typ | Max | Worst at | Source |
|---|---|---|---|---|---|---|
| Output power into 50 ohm at 2.44 GHz, VPA 0.7 V | at least 0 dBm | 2.8952 | - | 6.2735 | ss_cold temp=85 vpa=0.7 | transistors, core, fine bank and bias extracted |
| Output power into 50 ohm at 2.44 GHz, VPA 0.7 V, 27 C | at least 0 dBm | 5.2265 | 5.2265 | 5.2265 | tt vpa=0.7 | transistors, core, fine bank and bias extracted |
| Drain efficiency at 2.44 GHz, VPA 0.7 V | at least 15 % | 22.73 | - | 38.178 | ss_cold temp=85 vpa=0.7 | transistors, core, fine bank and bias extracted |
| Total supply power, VPA 0.7 V | at most 12 mW | 11.282 | 11.282 | 11.282 | tt vpa=0.7 | transistors, core, fine bank and bias extracted |
| Oscillator cycles per prescaler output cycle, whole macro | at least 31.9, at most 32.1 | 31.999 | - | 32 | ff_hot temp=-40 vpa=0.7 | transistors, core, fine bank and bias extracted |
| Second harmonic at the output, mismatch samples | at most -30 dBc | -78.89 | - | -75.052 | tt sample 6 | transistors, core, fine bank and bias extracted |
| Lowest frequency of the four extreme bank codes | at most 2.400 GHz | 2.0312 | 2.1452 | 2.2706 | ff_hot | transistors, core, fine bank and bias extracted |
| Highest frequency of the four extreme bank codes | at least 2.485 GHz | 2.5258 | 2.6364 | 2.7519 | ss_cold | transistors, core, fine bank and bias extracted |
| Smallest fine step over every coarse code | at least 0.3 MHz | 0.63788 | 0.71453 | 0.77453 | ff_hot | model on extracted transistors |
| Largest fine step over every coarse code | at most 3.0 MHz | 1.0299 | 1.1358 | 1.2083 | ss_cold | model on extracted transistors |
| Fine steps that lower the code's frequency order | at most 0 | 0 | 0 | 0 | every point | model on extracted transistors |
| Fine span over the largest coarse step | at least 1.0 | 1.195 | 1.3264 | 1.4626 | ff_hot | model on extracted transistors |
| Model against transistors, frequency at mid code | at most 0.2 % | 0.032912 | 0.042373 | 0.061353 | ss_cold | model on extracted transistors |
| Enable to 90% of final output amplitude | at most 200 ns | 25.887 | 35.188 | 52.13 | ss_cold | transistors, core, fine bank and bias extracted |
| Frequency after start-up, lower tank mode | at least 2.0 GHz, at most 3.0 GHz | 2.5261 | 2.6364 | 2.7521 | ff_hot | transistors, core, fine bank and bias extracted |
| Phase margin of the self-biased buffer loop | at least 45 deg | 79.718 | 89.536 | 95.524 | ss_cold | buffer block, schematic |
| Enable to settled buffer self-bias | at most 200 ns | 9.8361 | 13.525 | 14.818 | ss_cold | buffer block, schematic |
| Power-down current from both supplies | at most 10 uA | 1.2495 | - | 1.2495 | ff_hot | transistors, core, fine bank and bias extracted |
| Failed checks of the test-mode bench against the model | at most 0 | 0 | 0 | 0 | tt | RTL and routed netlist, Icarus |
| Outputs unknown after reset, gate-level netlist in Icarus | at most 0 | 0 | 0 | 0 | tt | RTL and routed netlist, Icarus |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 3.882 | 3.882 | 3.882 | tt | routed logic, OpenSTA |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1242 | 0.1242 | 0.1242 | tt | routed logic, OpenSTA |
| Routing violations after detailed routing | at most 0 | 0 | 0 | 0 | tt | routed logic, OpenSTA |
| Phase noise at 1 MHz offset, estimate from .noise and the LTV equation | at most -110 dBc/Hz (stretch) | -119.46 | -119.46 | -119.46 | tt | estimate, core, fine bank and bias extracted |
| Drain efficiency at 2.44 GHz, VPA 0.7 V, 27 C | at least 25 % (stretch) | 32.185 | 32.185 | 32.185 | tt vpa=0.7 | transistors, core, fine bank and bias extracted |
| Largest loop gain at any unwanted zero-phase frequency up to 10 GHz, extreme codes | at most 0.5 | 0 | 0 | 0 | every point | AC, core, fine bank and bias extracted |
| Smallest carrier to DIVOUT ratio of the four extreme codes | at least 31.9 | 31.999 | 32 | 32 | ss_cold | transistors, core, fine bank and bias extracted |
| Largest carrier to DIVOUT ratio of the four extreme codes | at most 32.1 | 32 | 32 | 32.002 | ss_cold | transistors, core, fine bank and bias extracted |
| Largest \|V_GS\|, \|V_GD\| or \|V_DS\| of the pair and every bank switch, EN to code (0,0) then (15,63) | at most 1.98 V | 1.673 | - | 1.9187 | ff_hot vpa=0.8 | transistors, core, fine bank and bias extracted |
| Replica current at trim code 0 over code 4 | at most 0.65 | 0.5936 | 0.59823 | 0.59823 | tt | bias block, bias and core extracted |
| Replica current at trim code 7 over code 4 | at least 1.5 | 1.6083 | 1.6083 | 1.6227 | tt | bias block, bias and core extracted |
| Trim steps that fail to raise the replica current, codes 0 to 7 | at most 0 | 0 | 0 | 0 | every point | bias block, bias and core extracted |
| EN to VGB within 1% of its final value, trim code 0, pair gates as load | at most 100 ns | 69.494 | 79.949 | 93.799 | ss_cold | bias block, bias and core extracted |
| VDD and EN rising together in 20 ns: middle of the ramp to VGB within 1% of final, trim code 0 | at most 200 ns | 70.176 | 81.745 | 93.277 | ss_cold | bias block, bias and core extracted |
| Mirror gate and VGB released from VDD/2 at EN: VGB within 1% of final, trim code 0 | at most 200 ns | 0.4558 | 51.29 | 58.304 | ff_hot | bias block, bias and core extracted |
| Mirror gate released from VSS and VGB from VDD at EN: VGB within 1% of final, trim code 0 | at most 200 ns | 62.341 | 67.177 | 68.049 | ff_hot | bias block, bias and core extracted |
| VPA ring-back after a 12 mA load step, as a share of the dip | at most 10 % | 4.9843 | 4.9843 | 6.2833 | ss_cold | bias block, bias and core extracted |
| Total supply power over the tt mismatch samples, VPA 0.7 V | at most 12 mW | 11.052 | - | 11.46 | tt sample 4 | transistors, core, fine bank and bias extracted |
| Enable to 90% of final output amplitude, both ends of the temperature range | at most 200 ns | 20.859 | - | 67.49 | ss_cold temp=85 | transistors, core, fine bank and bias extracted |
| Failed checks of the production test against the model, parameters from this corner's transistors | at most 0 | 0 | 0 | 0 | every point | model on extracted transistors |
| Largest difference between a production-test count on TEST_SDO and the DIVOUT edges in its window, macro netlist with the logic in d_cosim | at most 1 | 0 | 0 | 0 | every point | macro netlist, RTL in d_cosim, no analog blocks |
| Oscillation frequency at bank code (0,0), the top of the band, with the drawn core extracted | at least 2.485 GHz | 2.5879 | 2.7108 | 2.8394 | ss_cold | core alone, extracted |
| Differential capacitance of the fine bank at code 0 and 2.44 GHz, from AC, bank alone | at most 90 fF, missed | 139.4 | 147.22 | 154.72 | ss_cold | fine bank alone, extracted |
| EN to VGB within 1% of its final value, trim code 0, the pair's gate capacitance as load, bias alone | at most 100 ns | 68.641 | 79.245 | 93.259 | ss_cold | bias alone, extracted |

At tt the macro settles on code (5,27) for 2.4403 GHz with +5.23 dBm,
32.2% drain efficiency and 11.28 mW, and the eight tt mismatch samples
draw 11.05 to 11.46 mW (tx). The bias replica is eight pair fingers, and
the bias block draws about 175 uA from VDD at tt. The bias trim spans 0.59
to 1.62 times its code-4 current with no reversal, VGB settles in 80 ns at
tt and 94 ns at ss_cold against 100 ns, and VPA rings back 6.3% at most
(bias). From three forced states VGB settles within 94 ns against 200 ns
(bias_start). Start-up from EN at code (0,0) takes 25.9 to 52.1 ns at the
three corners and 67.5 ns at worst at either end of the temperature range
(ss, 85 C), each figure taken only from a settled carrier (startup).
Start-up is slower at codes toward (15,63). The tank has no unwanted
zero-phase frequency, at any multiple of 360 degrees, up to 10 GHz at any
corner (tank). The power-down current at ff_hot is 0.81 uA
from the analog blocks and 0.44 uA from the routed logic with REFCLK
running (powerdown). The model agrees with the transistors at (8,32)
within 0.033 to 0.061% over the corners, its fine step runs from 0.64 to
1.21 MHz, and the production test passes on the model at every corner
(model). The test mode also fails a part whose fine bank lowers the count
by less than 20 from (0,0) to (0,63) or from (15,0) to (15,63), so a stuck
or reversed fine bank fails. The smallest such move on the model is
41 counts, at ff_hot and coarse code 15 (model). Run through the macro's
own netlist, with the logic in d_cosim, line loads in place of the analog
blocks and a clean DIVOUT, the production test reads counts on TEST_SDO
that equal the DIVOUT edges in their windows at every corner
(test_mode). The range sweep (doc/range_sweep.csv, `make range-sweep` on
revision ce18ec0) was made before the fine bank and the bias were drawn
and C3 was cut, and was not rerun. On its 156 codes at tt the model stayed within 0.068% of the
transistors.

The drawn blocks are listed below with their size and the wiring
capacitance of their extractions (signoff's pex figure in the clean-clone
run of 4214283). Each passes DRC in KLayout and Magic, netgen LVS and
extraction in its own configuration.

| Block | Size (um) | Area (um2) | Wiring (fF) | Configuration |
|---|---|---|---|---|
| haudo_core | 99.4 x 116.0 | 11528 | 1320.3 | signoff/haudo_core.toml |
| haudo_fine_bank | 148.9 x 192.8 | 28698 | 2108.1 | signoff/haudo_fine_bank.toml |
| haudo_bias | 98.0 x 102.5 | 10044 | 404.7 | signoff/haudo_bias.toml |

The fine bank's floorplan is set by its plate strings, two of 108 um of
res_high_po a unit, and its drain wiring and mid plates put the code-0
capacitance at 147.2 fF at tt, against 59.9 fF on the schematic with
2 um units and its former mid-plate estimates. The top of
the band at ss_cold then fell by about 48 MHz, against the 15 MHz that the
HAUDO Architecture (section 8.1) allows the drawn bank, and C3 was cut to
bring it back to 2.5258 GHz, 1.8 MHz above the 2.524 GHz of that budget
(HAUDO Design Notes, section 7). The routed logic holds 852 cells in
8167 um2 of cell area on a die of 23342 um2. The project's own open items
stand in signoff/pending, which CI prints.

## Use

Two commands set everything up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-40 VPA=0.7` | builds the logic, draws the core, the fine bank and the bias and runs the tx bench of the whole macro at one point (CORNER is tt, ss or ff) |
| `make test` | builds the logic, the three drawn blocks and the logic flow, runs the project's own tests, then `signoff run` whole on each configuration in signoff/, prints signoff/pending, and ends on a line 'N passed, N failed' |
| `make core` | draws haudo_core in Magic and runs its DRC, LVS and extraction through signoff (`make core-gds` draws it alone, and writes build/core/haudo_core.gds and the extracted netlist with merged fingers that every sign-off simulation of the core reads) |
| `make fine-gds`, `make bias-gds` | draw haudo_fine_bank and haudo_bias and write their extracted netlists (build/fine, build/bias); `signoff run signoff/haudo_fine_bank.toml` and `signoff run signoff/haudo_bias.toml` check each block alone |
| `make selftest` | runs the production test mode against the real-number model in Icarus, and the reset test on the RTL and on the routed netlist |
| `make pnr` | takes haudo_ctrl through the stock OpenROAD flow (sky130hd, slow and fast corners) into build/pnr |
| `make range-sweep` | runs the model bench at the three corners, the model at all 1024 codes and a subset of 156 codes on transistors at tt, and writes doc/range_sweep.csv (34 CPU minutes and 6 minutes on 8 cores on revision ce18ec0) |
| `make tank` | loop gain of the tank with the loop broken, at the extreme codes |
| `make plots` | remakes the datasheet plots in doc/plots (needs Debian's gnuplot-nox) |

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, which CI
prints. It also needs ngspice 45 with the Icarus co-simulation library,
Icarus Verilog and the SKY130 kit under PDK_ROOT, all of which this
machine's image carries. .ci/run installs the Debian packages it uses.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit per block, haudo_rf (analog blocks) and haudo (the macro with the logic in d_cosim) |
| rtl/ | haudo_ctrl, synthesisable SystemVerilog |
| model/ | haudo_rf_model, the real-number model of the analog blocks, and its network package |
| flow/ | the OpenROAD flow configuration, constraints and hooks of haudo_ctrl |
| layout/ | the Magic scripts that draw haudo_core, haudo_fine_bank and haudo_bias, their flat extractions and the finger and string merges |
| bench/ | ngspice decks, the command benches and the Icarus benches |
| signoff/ | the sign-off configurations (the macro and each drawn block), their limits and the pending list |
| tests/ | the project's own tests, their cases and planted faults |
| doc/ | datasheet, design notes, design review record, attempts at missed limits |

## Simulation speed

Magic's extraction holds every finger of the drawn core as a device of
its own, 368 transistors where the schematic has 25. `make core-gds`
therefore extracts the core flat and merges parallel fingers into one
device each, with the finger's own width and mult and m set to the finger
count (layout/merge_fingers.tcl), and both configurations simulate that
netlist. One whole-macro run (about 220 MOSFETs besides the core, the
logic in d_cosim, 5 ps largest step, KLU) then takes about 0.8 s of CPU
per simulated ns when it runs alone (the tx point of `make sim` at tt,
110 ns in 88 seconds on revision 5222cfd) and about 1 s when eight runs
share the eight cores.
tests/test_core_extract.tcl holds the merged netlist to signoff's own
per-finger extraction. `make test` prints the wall and CPU time of each
configuration and each bench.

The drawn fine bank's own extraction holds each plate string as 11
segments with a node between each, 1408 in all, and ran the whole-macro
benches 3.7 times slower, so `make fine-gds` merges each string into two
sections (layout/merge_series.tcl), which the macro's benches read at
about 13% over the cost of the schematic bank (range at tt). The drawn
bias's extraction, with its fingers merged and named after the schematic
(`make bias-gds`), cost nothing measurable (startup at tt).

In the clean-clone `.ci/run` of revision 4214283 on 8 cores, the whole
run took 21.6 minutes and 102.6 CPU minutes. `make pnr` took 3.3 minutes
(5.0 CPU minutes). The four sign-off configurations ran side by side for
16.9 minutes and 96.3 CPU minutes, faults included. The spec runs of
signoff/haudo.toml took, in CPU minutes by the run folders' times, tx
41.0, model 18.9, startup 12.8, range 8.0, test_mode 7.2, stress 5.7,
powerdown 2.4, pnoise 1.1 and the others under 1 each, and the drawn
core's bench 4.2. On a slower day the same host took 288.2 CPU minutes
for every bench but test_mode, with identical figures (clean-clone run of
revision da40111, tx 139.1 and model 66.4), which is over the 200 CPU
minutes that a 2-core machine allows. No bench was cut for it.
Every planted fault runs in CI, the fine-unit fault's three model-bench
runs among them.

The other cuts are these. The benches that measure the settled
oscillation start it with charge kicks instead of the antenna's thermal
noise (23% fewer time points). The tx window is 60 carrier periods instead
of 100 (13% less per run at tt). The model bench carries every transistor
figure it needs in one transient of 199 ns (249 ns at ss_cold). The
power-down bench runs the routed logic as a process of its own (6 minutes
at ff_hot instead of over 20). A 10 ps largest step instead of 5 ps was
tried on a tx run at tt and took 41% less CPU, but moved the carrier by
0.15% (2.3977 against 2.40135 GHz), more than the tx search's tolerance,
so the step stayed at 5 ps.
