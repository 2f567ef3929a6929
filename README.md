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

The figures below come from `signoff run signoff/sar_adc.toml -j 6` and
`signoff run signoff/sar_cdac.toml -j 2` on this tree, the same runs that `.ci/run` makes. Every
block is on transistors with junction areas. The CDAC is drawn (layout/sar_cdac.tcl), and every bench
that holds the array simulates its capacitance-only extraction, so the column "netlist" says
"extracted array" there. The other blocks are schematics with estimated wire loads. signoff's own
table labels every row of sar_adc.toml "schematic", which is listed in `signoff/pending`. Rows marked
pending are listed there with their reasons.

| row | limit | result | netlist | corner, bench |
|---|---|---|---|---|
| levels_tt, eight DC levels with the reset weights | at most 4 LSB | 0.90 LSB | extracted array | tt, converter |
| levels, the same at every corner | at most 4 LSB | 1.34 LSB worst (0.90 tt, 0.90 ss, 1.34 ff) | extracted array | tt, ss, ff, converter |
| switch_sfdr, held value at the last decision | at least 70 dB | 103.6 dB | extracted array | ss at 85 C, switch |
| switch_sfdr_extracted (signoff/sar_cdac.toml) | at least 70 dB | 103.1 dB | extracted array | ss at 85 C, switch |
| comparator_decision, 0.5 mV, vcm 0 to 0.8 V | at most 25 ns | 18.3 ns worst, at vcm 0.8 V | schematic | ss, comparator |
| comparator_noise, vcm 0 to 0.8 V, a .noise and kT/C estimate | at most 0.5 mV | 0.471 mV worst (0.281 tt, 0.185 ss), at vcm 0 | schematic | tt, ss, ff, comparator_noise |
| power, analog plus routed logic | at most 60 uW | pending: analog alone 4.17 uW (3.30 from vdd, 0.87 from vref) | extracted array | tt, power |
| model_sndr, model_inl, short-record rows | see the limits file | pending, the model and solver are not built | | |
| model_agreement, logic rows | see the limits file | pending, not built | | |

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
(ivlng), Icarus Verilog, Magic, the SKY130 PDK under `PDK_ROOT` (with the Verilog models of
sky130_fd_sc_hd), and `signoff`, the project's sign-off command. A run of `signoff` is signed off only when its last line reads `SIGNOFF PASS`. Any other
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

`.ci/run` calls `make all` and `make test`, and then runs `signoff run` whole on
signoff/sar_adc.toml and signoff/sar_cdac.toml side by side. While designing,
run one bench at one corner, for example
`signoff sim signoff/sar_adc.toml comparator --corner ss --at vcm=0.15`.

## Layout of the tree

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the top level sar_adc.spice |
| layout/ | the Magic script that draws sar_cdac, and the script of its picture |
| rtl/ | synthesisable SystemVerilog, with the generated reset-weight package |
| cosim/ | the d_cosim wrapper of the logic |
| benches/ | ngspice testbenches that signoff runs |
| measure/ | the post scripts that turn bench output into figures |
| scripts/ | setup, the reset-weight generator and the crossings runner |
| signoff/ | the configurations, their locked limits and the pending list |
| crossings/ | the corner crossings, run outside CI, and their records |
| tests/ | unit tests, RTL testbench, test cases and planted faults |
| doc/ | datasheet notes, design review table and design failures |
