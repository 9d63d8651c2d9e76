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
   +-+--------------+-+
   |  M1    x    M2   |<===== vgp, vgn (L3 5.62 nH, Q 5.9, centre tap VGB, C3)
   +--------+---------+   pair, coarse bank and plate drivers: haudo_core, drawn
            VSS        vgp -> MIM -> self-biased inverter -> TSPC /2 -> /16 -> DIVOUT
                       vgn -> identical dummy load
   VGB <- constant-gm reference around a replica lvt finger, 3-bit trim of its
          res_high_po resistor, pulled to VSS when EN is low; vpl = VPA/6
          biases the bank plates
   haudo_ctrl (SystemVerilog): fine decoder, code and enable paths, test ports
```

## Results

The table below lists each row of the specification with its limit, where
it stands, and the run that made it. haudo_core is drawn and every figure
below comes from its extracted netlist, with every other block simulated
from its schematic and estimated wire loads ("core extracted, other blocks
schematic"). All figures come from the whole sign-off run
`signoff run signoff/haudo.toml` (and `signoff/haudo_core.toml`) that
`.ci/run` made in a clean clone of revision 1848bd6, which ended with
83 tests passed and none failed. Each is the worst over the points that
were run.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| Output power into 50 ohm, 2.44 GHz, VPA 0.7 V | at least 0 dBm | +3.85 dBm | ss_cold, 85 C | tx |
| Output power at 27 C | at least 0 dBm | +5.40 dBm | tt | tx |
| Drain efficiency, VPA 0.7 V | at least 15% | 25.1% | ss_cold, 85 C | tx |
| Total supply power, VPA 0.7 V | at most 12 mW | 11.34 mW | tt | tx |
| Carrier cycles per DIVOUT cycle | 31.9 to 32.1 | 31.999 to 32.002 | every point | tx |
| HD2 at the output, mismatch samples | at most -30 dBc | -63.8 dBc | tt, sample 3 | tx, samples 1 to 8 |
| Highest frequency of the four extreme codes | at least 2.485 GHz | 2.5387 GHz | ss_cold | range |
| Lowest frequency of the four extreme codes | at most 2.400 GHz | 2.3094 GHz | ff_hot | range |
| Top of the band on the drawn core | at least 2.485 GHz | 2.5396 GHz | ss_cold | core, own configuration |
| EN to 90% of final amplitude | at most 200 ns | 44.7 ns | ss_cold | startup |
| Frequency after start-up | 2.0 to 3.0 GHz | 2.540 to 2.789 GHz | every corner | startup |
| Buffer loop phase margin, bias settling | at least 45 deg, at most 200 ns | 79.7 deg, 14.8 ns | ss_cold | buffer |
| Power-down current, both supplies | at most 10 uA | 0.73 uA | ff_hot | powerdown |
| Fine step, monotonicity, fine span | 0.3 to 3 MHz, none, at least 1 | not built | | model bench pending |
| Model against transistors at mid code | at most 0.2% | not built | | model bench pending |
| Test-mode bench, reset test, slack, routing | | not built | | pending |
| Phase noise at 1 MHz (stretch, estimate) | at most -110 dBc/Hz | -119.4 dBc/Hz | tt | pnoise |
| Drain efficiency at 27 C (stretch) | at least 25% | 32.5% | tt | tx |

The project's own rows come from the same run. The largest device voltage
over the pair and the 78 bank switches at VPA 0.8 V is 1.897 V at ff_hot
against 1.98 V (stress). The bias trim spans 0.59 to 1.65 times its code-4
current with no reversal, VGB settles in 62 to 67 ns against 100 ns, and
VPA rings back 6.3% at most (bias). From three forced states (a 20 ns
supply ramp with EN high, mirror gate and VGB held at VDD/2, and held
overdriven) VGB settles within 75 ns against 200 ns (bias_start). The
tank has no unwanted zero-phase frequency up to 10 GHz at any corner
(tank), and the carrier to DIVOUT ratio at the four extreme codes lies
within 31.999 to 32.001 (range). At tt the macro settles on code (6,28)
for 2.4398 GHz with +5.40 dBm, 32.5% drain efficiency and 11.34 mW; the
eight tt mismatch samples read 9.51 to 11.64 mW.

The drawn core measures 99.4 um by 107.2 um (10654 um2) and its extraction
holds 1281.5 fF of wiring capacitance (`make core`, which passes DRC, LVS
and extraction). Its layout is shown in the datasheet. The rows that are
not built stand in signoff/pending, so the run ends in SIGNOFF OPEN.

## Use

Two commands set everything up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-40 VPA=0.7` | builds the logic, draws the core and runs the tx bench of the whole macro at one point (CORNER is tt, ss or ff) |
| `make test` | builds the logic, the core and the logic flow, runs the project's own tests, then `signoff run` whole on each configuration in signoff/, prints signoff/pending, and ends on a line 'N passed, N failed' |
| `make core` | draws haudo_core in Magic and runs its DRC, LVS and extraction through signoff (`make core-gds` writes build/core/haudo_core.gds alone) |
| `make selftest` | runs the production test mode against the real-number model in Icarus, and the reset test on the RTL and on the routed netlist |
| `make pnr` | takes haudo_ctrl through the stock OpenROAD flow (sky130hd, slow and fast corners) into build/pnr |
| `make range-sweep` | runs the model bench at the three corners, the model at all 1024 codes and a subset of 156 codes on transistors at tt, and writes doc/range_sweep.csv (about 6 CPU hours, 80 minutes with RANGE_JOBS=5) |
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
| layout/ | the Magic script that draws haudo_core |
| bench/ | ngspice decks, the command benches and the Icarus benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests, their cases and planted faults |
| doc/ | datasheet, design notes, design review record, attempts at missed limits |

## Simulation speed

One run of the whole macro (about 220 MOSFETs and the extracted core, the
logic in d_cosim, 5 ps largest step, KLU) takes about 1.9 to 2.6 s of CPU
per simulated ns when eight runs share the eight cores; the CPU time of
the same runs moved by a third between clean-clone runs on this machine.
A tx point is one or more starts from EN of 127 ns (177 ns at the slow
process, or when a run is still settling at 80 ns). `make test` prints
the wall and CPU time of each configuration and each bench. The
clean-clone `.ci/run` of revision 240cd89 took 33.9 minutes on 8 cores and
197 CPU minutes for the two sign-off runs, that of 1309c5f 35.5 minutes
and 222 CPU minutes. Then the benches that measure the settled
oscillation began to start it with charge kicks instead of the antenna's
thermal noise, which cuts a run's time points by 23%: the run of 1848bd6
took 27.3 minutes and 174 CPU minutes (tx 91, range 27, stress 21,
startup 13, core 10, pnoise 6, the others under 2 each; the per-bench
shares are estimated from the run folders' times).
