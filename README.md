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

RESULTS_TABLE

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
