# eurus-bridge

eurus-bridge is a 10-bit, 200 kS/s differential SAR ADC for a wearable ECG and bio-impedance
front end on SKY130. It runs from 1.71 to 1.89 V over -20 to 85 C, with a 4 MHz clock (20 clocks a
conversion) and a 1.5 V reference from the bench, so full scale is ±1.5 V differential about a
0.75 V common mode. The array is a 6+6 split CDAC whose bridge is twice its ideal value. That
redundancy lets a least-squares fit of twelve bit weights, made once at production test, remove
the bridge error and the capacitor mismatch, and the logic forms every output as a weighted sum of
the twelve raw decisions.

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
                                                                                                   └─────────────┘
```

The kit cells are sky130_fd_sc_hd gates simulated at transistor level. The A/D and D/A bridges
belong to the co-simulated logic, so no ideal element stands between two analog blocks.

## Results

The figures below come from `signoff run signoff/sar_adc.toml -j 8` and
`signoff run signoff/sar_cdac.toml -j 1` as `.ci/run` makes them, on a clean clone of e1fc8f5
with an empty HOME (26.0 minutes on 8 cores; both end SIGNOFF PASS). Every block is on
transistors with junction areas. The CDAC is drawn (layout/sar_cdac.tcl), and every bench that
holds the array simulates its capacitance-only extraction, so the column "netlist" says
"extracted array" there. The other blocks are schematics with estimated wire loads. signoff's own
table labels these rows "schematic" or "configured", which is listed in `signoff/pending`.
doc/datasheet.md gives every row with its minimum, typical and maximum.

| row | limit | result | netlist | corner, bench |
|---|---|---|---|---|
| model_sndr, -1 dBFS near Nyquist after calibration, 3 mismatch draws | at least 58 dB | 58.89 dB worst (ff), 59.53 dB tt | model, extracted array | tt, ss, ff, model |
| model_sndr_stretch (stretch) | at least 59.5 dB | 59.53 dB | model, extracted array | tt, model |
| model_inl, code density of 2^17 samples | at most 1 LSB | 0.54 LSB worst (tt) | model, extracted array | tt, ss, ff, model |
| model_short_record, 128-sample weights | within 1 dB | 0.04 dB worst (ss) | model, extracted array | tt, ss, ff, model |
| model_short_record_70 (stretch) | within 1 dB | 0.40 dB worst (ff) | model, extracted array | tt, ss, ff, model |
| model_agreement, calibrated weights loaded through tm 10 | at most 2 LSB | 1 LSB at every corner | extracted array against the model | tt, ss, ff, agreement |
| levels_tt, eight DC levels with the reset weights | at most 4 LSB | 0.90 LSB | extracted array | tt, converter |
| levels, the same at every corner | at most 4 LSB | 1.34 LSB worst (0.90 tt, 0.90 ss, 1.34 ff) | extracted array | tt, ss, ff, converter |
| switch_sfdr, held value at the last decision | at least 70 dB | 103.6 dB | extracted array | ss at 85 C, switch |
| switch_sfdr_extracted (signoff/sar_cdac.toml) | at least 70 dB | 103.1 dB | extracted array | ss at 85 C, switch |
| comparator_decision, 0.5 mV, vcm 0 to 0.8 V | at most 25 ns | 18.3 ns worst, at vcm 0.8 V | schematic | ss, comparator |
| comparator_noise, vcm 0 to 0.8 V, a .noise and kT/C estimate | at most 0.5 mV | 0.471 mV worst (0.281 tt, 0.185 ss), at vcm 0 | schematic | tt, ss, ff, comparator_noise |
| power, analog plus routed logic at 200 kS/s | at most 60 uW | 43.3 uW (analog 4.17, logic 39.15) | extracted array, routed logic | tt, power |
| logic_bench, failed checks around the model | 0 | 0 | RTL | logic_bench |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | RTL | logic_reset |
| logic_route, routing and antenna violations | 0 | 0 | routed logic | logic_flow |
| logic_setup, logic_hold, slow and fast Liberty with a 5% derate | at least 0 ns | 7.43 ns setup, 0.072 ns hold | routed logic | logic_flow |

The model calibrates with the least-squares solver (calibration/solver.py) on its own records at
the tester's frequency and level (doc/tester_procedure.md) and takes its parameters from block
simulations that each run makes at its own corner and draw (doc/model.md). Offset before
calibration is reported, -4.9 to 0.4 LSB over the nine draws.

The project's own rows hold at every corner:

| row | limit | result | netlist | corner, bench |
|---|---|---|---|---|
| weight_sum, worse side, 3 mismatch samples | at least 512.5 LSB | 520.03 LSB worst (ff) | extracted array | tt, ss, ff, weights |
| topplate_share, fixed top-plate capacitance over CT, 3 samples | at most 2% | 1.51% worst (ff), 1.35% tt, 1.21% ss | extracted array | tt, ss, ff, weights |
| comparator_offset_change, vcm 0 against 0.05 V, 3 samples | at most 1.46 mV | 1.08 mV worst (ff) | schematic | tt, ss, ff, comparator_offset |
| reference_droop, vref error at a decision through the package | at most 0.1 LSB | 0.070 LSB worst (ss) | extracted array | tt, ss, ff, converter |
| topplate_distortion, and the same over 3 samples | at most 0.18 mV | 0.031 mV worst (ff, 85 C) | extracted array | tt, ss, ff at -20 and 85 C, topplate_charge |
| bridge_node_low, bridge_node_high in hold | -0.1 to 1.6 V | 0.359 to 1.507 V | extracted array | tt, ss, ff, converter |
| bridge_node_headroom, below vdd through reset | at least 0 V | 0.168 V worst (ss) | extracted array | tt, ss, ff, converter |
| first_conversion_flagged, comparator_sign | 0 | 0 | | converter, comparator |

Stretch rows that only report: the comparator offset at 0.75 V is -1.9 to 10.4 mV over the nine
draws and 15 mV at most at vcm 0, and the held offset of the switches and arrays is -25 to 95 uV.
The drawn array is 149.2 by 72.9 um (0.0109 mm2, against a 0.03 mm2 budget). Its drc, lvs and pex
pass, and the planted fault cdac_centroid_slip is caught by lvs (`SIGNOFF PASS` for sar_cdac).
The planted faults of signoff/sar_adc.toml are comparator_swapped_inputs (caught by
comparator_sign), switch_drain_area (a drain area 45 times too large on the sampling switch,
caught by model_inl) and logic_commit_early (a bank that commits after 191 bits, caught by
logic_bench).

Codes of the converter bench at tt, with the reset weights (`make convert`, the main job):

| level | differential input (V) | code | error (LSB) |
|---|---|---|---|
| 1 | -1.470 | 10 | -0.24 |
| 2 | -1.083 | 143 | 0.66 |
| 3 | -0.612 | 304 | 0.90 |
| 4 | -0.147 | 462 | 0.18 |
| 5 | 0.038 | 525 | 0.03 |
| 6 | 0.527 | 692 | 0.12 |
| 7 | 0.951 | 836 | -0.61 |
| 8 | 1.470 | 1014 | 0.24 |

The error is the code less 512 + vin/LSB with LSB = 2.93 mV and vin referred to the bench's
reference, so it contains offset and gain error.

Reset weights come from a tt simulation of the loaded, extracted array (`make weights`). CT is
1.12 pF a side with a 15.7 fF unit, the fixed part of the top plate is 1.34% of it, and the weights
sum to 521.2 LSB, so the output covers the full ±1.5 V range. The generated package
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
draws the array and converts the eight DC levels through the whole converter at tt on its
extraction, and prints the codes:

```
scripts/setup.sh && make convert
```

Pass the tests:

```
make test
```

`.ci/run` draws the array and starts `signoff run` on signoff/sar_cdac.toml, then calls
`make -j 4 all test` (logic, model, array, reset weights, the routed logic, and the tests beside
them), and runs `signoff run` whole on signoff/sar_adc.toml. On 8 cores a clean clone took 26.0
minutes (e1fc8f5): 4.3 to build and test, 18.9 for the spec check and 2.7 for the planted faults.
Later clean clones took 28.5 minutes (503025d, notes only) and 29.3 minutes (9ba3783, block
results taken by name) with the same figures, as the same work took 184 to 187 CPU minutes against
169; the agreement bench, 8.5 to 11.7 minutes a corner, sets the spec check, and the margin under
30 minutes is small.
After both runs, `make datasheet` regenerates doc/datasheet.md and its curves from them. While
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
