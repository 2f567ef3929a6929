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

Every figure below is from the schematic on transistors, with junction areas and estimated wire
loads, made by `signoff sim signoff/sar_adc.toml BENCH --corner C` on this tree at the corner shown.
The CDAC is not drawn yet, so no figure is from an extracted layout. Rows marked pending are listed
with their reasons in `signoff/pending`.

| row | limit | result | corner, bench |
|---|---|---|---|
| levels_tt, eight DC levels with the reset weights | at most 4 LSB | 0.90 LSB | tt, converter |
| levels, the same at every corner | at most 4 LSB | 1.76 LSB worst (0.90 tt, 1.76 ss, 0.39 ff) | tt, ss, ff, converter |
| switch_sfdr, held value at the last decision | at least 70 dB | 96.97 dB (fifth harmonic) | ss at 85 C, switch |
| comparator_decision, 0.5 mV, vcm 0 to 0.8 V | at most 25 ns | 8.12 ns worst, at vcm 0.8 V | ss, comparator |
| comparator_noise, vcm 0 to 0.8 V, a .noise estimate | at most 0.5 mV | 0.375 mV worst (0.248 tt, 0.166 ss), at vcm 0 | tt, ss, ff, comparator_noise |
| power, analog plus routed logic | at most 60 uW | pending: analog alone 2.53 uW (2.20 from vdd, 0.34 from vref) | tt, power |
| model_sndr, model_inl, short-record rows | see the limits file | pending, the model and solver are not built | |
| model_agreement, logic rows | see the limits file | pending, not built | |

The switch bench holds every bottom plate at vref until the read, so it covers sampling, leakage,
feedthrough and kickback but not the walk of the top plates to ground. A separate bench
(topplate_charge) measures one plate's charge curve in hold, and its post script turns the
nonlinear part into the error left at -1 dBFS when both plates end at 0.02 V. The project's row
topplate_distortion holds it to the 0.18 mV switch-distortion budget at each corner at -20 and
85 C. The worst run so far is 0.051 mV rms (-85.3 dBc third harmonic) at ff and 85 C
(`signoff sim signoff/sar_adc.toml topplate_charge --corner ff`).

The project's own rows hold at every corner. The first conversion after reset leaves dv low
(first_conversion_flagged). In hold the bridge node stays between 0.337 and 1.512 V, and through
the reset transient it stays at least 0.17 V below vdd (bridge_node_low, bridge_node_high,
bridge_node_headroom). No comparator decision has the wrong sign (comparator_sign).

Codes at tt from the main job (`make convert`), with the reset weights:

| level | differential input (V) | code | error (LSB) |
|---|---|---|---|
| 1 | -1.470 | 11 | 0.76 |
| 2 | -1.083 | 143 | 0.66 |
| 3 | -0.612 | 304 | 0.90 |
| 4 | -0.147 | 462 | 0.18 |
| 5 | 0.038 | 525 | 0.03 |
| 6 | 0.527 | 691 | -0.88 |
| 7 | 0.951 | 836 | -0.61 |
| 8 | 1.470 | 1013 | -0.76 |

The error is the code less 512 + vin/LSB with LSB = 2.93 mV, so it contains offset and gain error.
The table's shape (about +0.8 LSB at the bottom, -0.8 at the top) is a gain about 0.15% low.

Reset weights come from a tt simulation of the loaded array (`make weights`). CT is 1.04 pF a side
with a 15.7 fF unit, and the weights sum to 517.9 LSB, so the output covers the full ±1.5 V range.
The generated package rtl/sar_weights_pkg.sv and its record rtl/sar_weights_pkg.json are committed
with their generator, scripts/gen_weights.py, and signoff rebuilds and compares the package.

## Getting started

The project needs these tools on the machine: ngspice 45 with d_cosim and Icarus support
(ivlng), Icarus Verilog, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off
command. A run of `signoff` is signed off only when its last line reads `SIGNOFF PASS`. Any other
last line (OPEN, PARTIAL, FAIL or ERROR) is not a sign-off, and the open items stand in
`signoff/pending`.

Set up a fresh machine (as root, it also installs Debian's make) and run the main job, which
converts the eight DC levels through the whole converter at tt and prints the codes:

```
scripts/setup.sh && make convert
```

Pass the tests:

```
make test
```

`.ci/run` calls `make test` and then runs `signoff run signoff/sar_adc.toml` whole. While designing,
run one bench at one corner, for example
`signoff sim signoff/sar_adc.toml comparator --corner ss --at vcm=0.15`.

## Layout of the tree

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the top level sar_adc.spice |
| rtl/ | synthesisable SystemVerilog, with the generated reset-weight package |
| cosim/ | the d_cosim wrapper of the logic |
| benches/ | ngspice testbenches that signoff runs |
| measure/ | the post scripts that turn bench output into figures |
| scripts/ | setup and the reset-weight generator |
| signoff/ | the configuration, its locked limits and the pending list |
| tests/ | unit tests, RTL testbench, test cases and planted faults |
| doc/ | datasheet notes, design review table and design failures |
