# eurus-bridge

eurus-bridge is a 10-bit, 200 kS/s differential SAR ADC for a wearable ECG and bio-impedance
front end on SKY130. It runs from 1.71 to 1.89 V over -20 to 85 C, with a 4 MHz clock (20 clocks a
conversion) and a 1.5 V reference from the bench, so full scale is ±1.5 V differential about a
0.75 V common mode. The array is a 6+6 split CDAC whose bridge is twice its ideal value. That
redundancy lets a least-squares fit of twelve bit weights, made once at production test, remove
the bridge error and the capacitor mismatch, and the logic forms every output as a weighted sum of
the twelve raw decisions. A conversion starts on the cnv input, so the converter runs at any rate
up to 200 kS/s and idles between conversions, and each register of the logic sees the clock only
in the steps in which it changes.

## Block diagram

```
             sar_bootstrap (P)                         sar_comparator
  vip ────────[boosted nfet]──── top_p ──┬──────────────── inp ─┐
                        mid_p ───────────┤                      ├── outp, outn ──► kit buffers ─► A/D ─┐
  vin ────────[boosted nfet]──── top_n ──┤   sar_cdac           │                                       │
             sar_bootstrap (N)  mid_n ───┤   32 16 8 4 2 1 Cu   ├── inn ─┘ ▲ clkc                         ▼
                                         │   bridge 2 Cu        │          │                       ┌─────────────┐
                                         │   32 16 8 4 2 (+1) Cu│          └─ kit buffer ◄─ D/A ◄──┤  sar_logic  │
                                         └───────┬──────────────┘                                  │ (Icarus in  │
                                   bp10..bp0, bn10..bn0                                            │  d_cosim)   │
                                                 ▲                                                 │             │
                         20 x sar_dac_driver + 2 x sar_range_driver (C6) ◄─ kit buffers ◄─ D/A ◄───┤             │
  clk ─► kit clock buffer ─► A/D ────────────────────────────────────────────────────────────────►│             ├─► dout9..0, dv
  cnv, rst_n, tm1, tm0, sdi ─► kit buffers ─► A/D ──────────────────────────────────────────────►│             ├─► sdo
                                                                                                   └─────────────┘
```

The kit cells are sky130_fd_sc_hd gates simulated at transistor level. The A/D and D/A bridges
belong to the co-simulated logic, so no ideal element stands between two analog blocks.

## Results

The figures below come from `.ci/run` on a clean clone of eb32985 with an empty HOME (26.0 minutes
and 135.0 CPU minutes on 8 cores): `signoff run signoff/sar_adc.toml -j 8` and `signoff run
signoff/NAME.toml -j 1` for each drawn block, all six ending SIGNOFF PASS. Every analog block is
drawn in Magic (doc/layout.md), and every testbench simulates the blocks' capacitance-only
extractions, so the column "netlist" says "extracted core" where a bench holds all five. The top
level is not drawn, and the wires between the blocks are estimates in analog/sar_wires.spice.
doc/datasheet.md gives every row with its minimum, typical and maximum, from the same runs.

| row | limit | result | netlist | corner, bench |
|---|---|---|---|---|
| model_sndr, -1 dBFS near Nyquist after calibration, 3 mismatch draws | at least 58 dB | 59.03 dB worst (ff), 59.52 dB tt | model, extracted core | tt, ss, ff, model |
| model_sndr_stretch (stretch) | at least 59.5 dB | 59.52 dB | model, extracted core | tt, model |
| model_inl, code density of 2^17 samples | at most 1 LSB | 0.83 LSB worst (tt) | model, extracted core | tt, ss, ff, model |
| model_short_record, 128-sample weights | within 1 dB | 0.23 dB worst (ss) | model, extracted core | tt, ss, ff, model |
| model_short_record_70 (stretch) | within 1 dB | 0.29 dB worst (ff) | model, extracted core | tt, ss, ff, model |
| model_agreement, calibrated weights | at most 2 LSB | 1 LSB worst (ss), 0 at tt | extracted core against the model | tt, ss, ff, agreement |
| levels_tt, eight DC levels with the reset weights | at most 4 LSB | 0.61 LSB | extracted core | tt, converter |
| levels, the same at every corner | at most 4 LSB | 1.61 LSB worst (ss) | extracted core | tt, ss, ff, converter |
| switch_sfdr, held value at the last decision | at least 70 dB | 101.6 dB | extracted core | ss at 85 C, switch |
| comparator_decision, 0.5 mV, vcm 0 to 0.8 V | at most 25 ns | 23.4 ns worst, at vcm 0.8 V | extracted comparator | ss, comparator |
| comparator_noise, vcm 0 to 0.8 V, a .noise and kT/C estimate | at most 0.5 mV | 0.428 mV worst (ff, vcm 0), 0.270 tt | extracted comparator | tt, ss, ff, comparator_noise |
| power, analog plus routed logic at 200 kS/s | at most 60 uW | 30.6 uW (analog 3.78, logic 26.84) | extracted core, routed logic | tt, power |
| logic_bench, failed checks around the model | 0 | 0 | RTL | logic_bench |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | RTL | logic_reset |
| logic_route, routing and antenna violations | 0 | 0 | routed logic | logic_flow |
| logic_setup, logic_hold, slow and fast Liberty with a 5% derate | at least 0 ns | 6.41 ns setup, 0.088 ns hold | routed logic | logic_flow |

Each drawn block's own configuration holds its locked row on its extraction:

| row | limit | result | netlist | corner, configuration |
|---|---|---|---|---|
| switch_sfdr_extracted | at least 70 dB | 98.1 dB | extracted array, schematic switch | ss at 85 C, sar_cdac |
| comparator_decision_drawn | at most 25 ns | 23.4 ns worst, at vcm 0.8 V | extracted comparator | ss, sar_comparator |
| switch_sfdr_drawn | at least 70 dB | 99.9 dB | extracted switches and array | ss at 85 C, sar_bootstrap |
| dac_settle_drawn | at most 0.1 LSB | 5.3e-5 LSB worst (ff) | extracted drivers and array | tt, ss, ff, sar_dac_driver |
| range_gate_drawn | at most -70 dBc | -84.6 dBc worst (ss) | extracted range driver | tt, ss, ff, sar_range_driver |

The model calibrates with the least-squares solver (calibration/solver.py) on its own records at
the tester's frequency and level (doc/tester_procedure.md) and takes its parameters from block
simulations that each run makes at its own corner and draw, with every block from the run's
netlist (doc/model.md). Offset before calibration is reported, -4.1 to 6.3 LSB over the nine draws.

The project's own rows hold at every corner:

| row | limit | result | netlist | corner, bench |
|---|---|---|---|---|
| stress_calibration, SNDR after calibration of an array with a bridge parasitic of +20% of the LSB array and 1% unit sigma, 3 samples | at least 58 dB | 59.19 dB worst (ff), 49.2 to 50.1 dB with the reset weights | model, extracted core | tt, ss, ff, model |
| power_1ksps, idle power plus 1 kS/s times the energy a conversion (computed) | at most 2.5 uW | 2.45 uW | extracted core, routed logic | tt, power |
| weight_sum, worse side, 3 mismatch samples | at least 512.5 LSB | 517.95 LSB worst (ff) | extracted core | tt, ss, ff, weights |
| topplate_share, fixed top-plate capacitance over CT, 3 samples | at most 2% | 1.83% worst (ff), 1.62% tt | extracted core | tt, ss, ff, weights |
| comparator_offset_change, vcm 0 against 0.05 V, 3 samples | at most 1.46 mV | 0.76 mV worst (ff) | extracted comparator | tt, ss, ff, comparator_offset |
| reference_droop, vref error at a decision through the package | at most 0.1 LSB | 0.069 LSB worst (ss) | extracted core | tt, ss, ff, converter |
| topplate_distortion, and the same over 3 samples | at most 0.18 mV | 0.031 mV worst (tt, 85 C) | extracted core | tt, ss, ff at -20 and 85 C, topplate_charge |
| bridge_node_low, bridge_node_high in hold, a 20 us idle gap included | -0.1 to 1.6 V | 0.385 to 1.506 V | extracted core | tt, ss, ff, converter |
| bridge_node_headroom, below vdd through reset | at least 0 V | 0.161 V worst (ss) | extracted core | tt, ss, ff, converter |
| first_conversion_flagged, comparator_sign | 0 | 0 | extracted core, extracted comparator | converter, comparator |

Stretch rows that only report: the comparator offset is -17.8 to 11.4 mV at vcm 0.75 V and -17.9
to 11.6 mV at vcm 0 over the nine draws, and the held offset of the switches and arrays is -192 to
26 uV. The blocks' areas are in doc/layout.md (the array 0.0109 mm2 against a 0.03 mm2 budget, the
whole core about 0.0131 mm2 without the top-level wiring). Each block's drc, lvs and pex pass in its
own configuration. The planted faults are cdac_centroid_slip (a unit of the array moved, caught by
lvs in sar_cdac), comparator_finger_strap (one input finger's drain on the wrong side, caught by
lvs in sar_comparator), comparator_swapped_inputs (the comparator's inputs swapped at the top
level, caught by levels_tt), topplate_wire_typo (the top-plate wire estimates typed as 20 fF,
caught by model_inl), logic_commit_early (a bank that commits after 191 bits, caught by
logic_bench) and accumulator_enable_short (the accumulator's clock enable losing its last decision
step, caught by logic_bench).

Power follows the rate. A conversion starts on cnv, and between conversions the converter idles
with the sampling switches open, the comparator in reset and every register of the logic that
does not work held off the clock by the kit's gating cell (doc/logic.md). The power testbench of
the same run prints, at tt:

| figure | target | result |
|---|---|---|
| routed logic at 200 kS/s, sequential, combinational and clock | at most 15 uW | 26.84 uW (7.16, 15.07, 4.61), missed |
| idle power, cnv low and the clock running, analog and logic | at most 2 uW | 2.31 uW (0.15, 2.15), missed |
| energy a conversion, (power at 200 kS/s - idle power) / 200 kS/s | | 141.5 pJ |
| power at 1 kS/s, computed from the two above | at most 2.5 uW | 2.45 uW, met (row power_1ksps) |

Before gating the routed logic drew 39.77 uW (sequential 13.90, combinational 16.55, clock 9.32
uW, measured on the routed netlist of 654e758). The analog part reads 3.78 uW against the 5.53 uW
printed before, because the average is now taken over the simulator's own time points, where a
fixed grid had read the current spikes unevenly. Both missed targets stand in `signoff/pending`
with their attempts in doc/design_failures.md. One intermediate rate, cnv every 40 clocks
(100 kS/s), was measured once on transistors at tt by `make power_rate` on the same clone: 16.60
uW (analog 1.96, logic 14.64) against 16.46 uW on the computed line, 0.83% above it. The
datasheet draws power against rate from 100 S/s to 200 kS/s.

In idle the driver inputs keep the last conversion's decisions, and the edge that starts sampling
returns the bottom plates to vref, as in free-running operation. Returning them on the way into
idle, with smp low, lifted the floating bridge node to 1.607 V at ff, over the 1.6 V of
bridge_node_high (doc/logic.md). The converter testbench holds a 20 us idle gap before its last
level at every corner, and the level after it reads within the levels row (0.24, -0.76 and 1.24
LSB at tt, ss and ff).

Note that the comparator's schematic alone now reads 0.505 mV of noise at ff and vcm 0, over the
0.5 mV row, because it lacks the drawn wiring that the extraction carries. The rows are judged on
the extraction.

Codes of the converter bench at tt, with the reset weights (`make convert`, the main job), from the
same run:

| level | differential input (V) | code | error (LSB) |
|---|---|---|---|
| 1 | -1.470 | 10 | -0.24 |
| 2 | -1.083 | 142 | -0.34 |
| 3 | -0.612 | 303 | -0.10 |
| 4 | -0.147 | 462 | 0.18 |
| 5 | 0.038 | 525 | 0.03 |
| 6 | 0.527 | 692 | 0.12 |
| 7 | 0.951 | 836 | -0.61 |
| 8 | 1.470 | 1014 | 0.24 |

The error is the code less 512 + vin/LSB with LSB = 2.93 mV and vin referred to the bench's
reference, so it contains offset and gain error.

Reset weights come from a tt simulation of the loaded array with every block extracted (`make
weights`). CT is 1.12 pF a side with a 15.7 fF unit, the fixed part of the top plate is 1.62% of it
(2 fF a plate of it the estimated wires), and the weights sum to 519.5 LSB, so the output covers
the full ±1.5 V range. The generated package
rtl/sar_weights_pkg.sv and its record rtl/sar_weights_pkg.json are committed with their generator,
scripts/gen_weights.py, and signoff rebuilds and compares the package.

Outside CI, `make crossings` runs each block's shortest bench at the crossings of process, supply,
temperature and passives that the specification's ranges allow. Every row holds there
(doc/crossings.md).

## Getting started

The project needs these tools on the machine: ngspice 45 with d_cosim and Icarus support
(ivlng), Icarus Verilog, Verilator, Magic, Yosys, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, KLayout, the SKY130 PDK under `PDK_ROOT` (with the Verilog models and Liberty of
sky130_fd_sc_hd), Python with numpy and matplotlib (requirements.txt), and `signoff`, the
project's sign-off command. A run of `signoff` is signed off only when its last line reads `SIGNOFF PASS`. Any other
last line (OPEN, PARTIAL, FAIL or ERROR) is not a sign-off, and the open items stand in
`signoff/pending`.

Set up a fresh machine (as root, it also installs Debian's make) and run the main job, which
draws every block and converts the eight DC levels through the whole converter at tt on its
extractions, and prints the codes:

```
scripts/setup.sh && make convert
```

Pass the tests:

```
make test
```

`.ci/run` draws every block and starts `signoff run` on each block's configuration at a lower
priority, then calls `make -j 4 all test` (logic, model, layouts, extractions, reset weights, the
routed logic, and the tests beside them), runs `signoff run` whole on signoff/sar_adc.toml, and
prints its own CPU time at its end. On 8 cores a clean clone of eb32985 took 26.0 minutes and 135.0
CPU minutes, and one of 5d9114d (documents and the datasheet generator) 24.8 minutes and 131.4 CPU
minutes with identical figures: about 5 minutes to build and test (the flow, on two threads, 270
s), 15.1 for the converter's spec check and 5.0 for its planted faults. A sampler of every
process's CPU time during the second run put most of it in the model bench's twelve runs (36.5
minutes, the stressed array included), the agreement bench (18.3), the converter testbench (14.5,
its 20 us idle gap included), the power testbench (8.4), the model fault (8.2), the flow (6.6),
the comparator noise searches (6.5), the top-level swapped-inputs fault (4.9) and the three switch
runs (13.7 in all). On a two-core machine the same work comes to about 70 minutes, and the margin
under 150 CPU minutes is small on a slower machine. `make power_rate`, outside CI, measures power
with cnv pulsed every 40 clocks on transistors (about 8 CPU minutes).
After all six runs, `make datasheet` regenerates doc/datasheet.md, its curves and the layout
pictures from them. While
designing, run one bench at one corner, for example
`signoff sim signoff/sar_adc.toml comparator --corner ss --at vcm=0.15`.

## Layout of the tree

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, the top level sar_adc.spice and the estimated wires between the blocks (sar_wires.spice) |
| layout/ | the Magic script that draws each block, and the script of their pictures |
| rtl/ | synthesisable SystemVerilog, with the generated reset-weight package |
| model/ | the real-number model of the analog core, its testbench, and the model and agreement benches |
| calibration/ | the least-squares weight solver and a behavioural converter for its tests |
| flow/ | the stock OpenROAD flow's configuration, constraints and checks of the routed logic |
| cosim/ | the d_cosim wrapper of the logic |
| benches/ | ngspice testbenches that signoff runs |
| measure/ | the post scripts that turn bench output into figures |
| scripts/ | setup, the reset-weight generator, the flow script, the logic benches' runner, the datasheet generators and the crossings runner |
| signoff/ | the configurations, their locked limits and the pending list |
| crossings/ | the corner crossings, run outside CI, and their records |
| tests/ | unit tests, RTL testbench, test cases and planted faults |
| doc/ | datasheet, model and tester procedure, design notes, design review table and design failures |
