# CDAC and DAC drivers

Each side of the converter has a 6+6 split capacitor array. The MSB array (C10 to C5, 32 down to 1 Cu)
sits on the top plate, and the LSB array (C4 to C0, 32 down to 2 Cu, plus one terminating Cu that never
moves) sits on the bridge node behind a 2 Cu bridge. The ideal bridge would be about 1 Cu, so every LSB
capacitor weighs about twice its binary share. That overlap is what the weight calibration uses to take
out the bridge error and the mismatch.

Every Cu is its own sky130_fd_pr__cap_mim_m3_1, 2.65 um square, so that the layout can place each unit
anywhere in the common-centroid pattern and every unit gets its own mismatch draw. The kit's first
terminal (c0) is the capm top plate, contacted from met4, and the second (c1) is the met3 bottom plate,
which carries the plate-to-substrate capacitance. The MSB units and the bridge therefore have c0 on top_p
or top_n, and the LSB units and the terminating unit have c0 on mid_p or mid_n. Every met3 plate sits on a
bottom-plate net, except the bridge's, which is on the bridge node. Its plate-to-substrate capacitance
then adds to CPL on the LSB side and not to the sampling node. The boost capacitor in sar_bootstrap follows
the same rule, with capm on the gate side and met3 on the driven side.

## Unit size

We chose the unit from the top-plate parasitic, not from kT/C. The range extension needs the
parasitic that does not scale with the MIM to stay near 2% of CT, and in hold each top plate carries
these fixed loads at tt:

| load on top_p | capacitance |
|---|---|
| sar_bootstrap (switch and dummy) | 11.9 fF |
| sar_comparator input in reset | 3.4 fF |
| top-plate trunk (estimate) | 5 fF |
| total | 20.3 fF |

A 1.95 um unit (CT near 0.59 pF) puts this at 3.4% of CT. In a run with that unit the weights summed to
510.7 LSB, so the top codes were lost and the reset-weight generator refused them. With 2.65 um the unit is 15.7 fF at tt,
CT is 1.04 pF a side and the fixed part is 1.96%. kT/C then comes to about 0.11 mV rms differential at ff
and 85 C. If the switch load comes down to a few fF, the unit can shrink back toward 2 um.

| corner | Cu | note |
|---|---|---|
| tt | 15.7 fF | 2 fF/um2, 0.15 um growth |
| ss (cap high) | 18.7 fF | |
| ff (cap low) | 13.0 fF | the fixed parasitic is then about 2.3% of CT |

## Wire-load estimates

The kit's MIM model has no plate-to-substrate term, so the schematic carries these estimates until the
array is extracted:

| net | estimate | basis |
|---|---|---|
| each bottom plate | 0.65 fF a unit | met3 at 12.4 aF/um2 and 41 aF/um over a 2.93 um plate, plus 0.07 fF of strap |
| top_p, top_n | 5 fF | short met4 trunk to the switch and comparator |
| mid_p, mid_n | 3 fF wiring plus 1.3 fF of bridge bottom plate | |

## Drivers

Twenty sar_dac_driver cells drive every bottom plate except C6. Each is an inverter whose pfet source is
vref, so an input of 0 gives vref and an input of 1 gives 0. Minimum devices (0.42/0.15 um both) are
enough. At ss the C10 step settles to well under 1 uV in the 125 ns low phase, and a smaller gate costs
less switching power. The pfet well sits at vref.

C6 is the range-extension capacitor Ce and has its own sar_range_driver. While smp is high a transmission
gate passes the input to its bottom plate and the vref inverter is off. When smp falls the gate opens and
the inverter drives the plate back to vref. The gate uses low-threshold devices (nfet 2/0.15 um, pfet
2/0.35 um). With standard devices both halves are nearly off near mid-range at ss and -20 C, and even at
4 um they reach only -70 dBc.

The gate and the inverter switch on late copies of smp and smp_b, made inside the cell by two starved
inverters that each charge 30 fF. The bottom plate of Ce must not move while the top plate is still held,
because the charge it takes then leaks back to the input. With the low-threshold gate switched directly on
smp, the hold gain g came out at 0.9715 against 0.9698 from 1 - Ce/CT. With the late copies g is 0.9696,
and the plate leaves the input about 4 ns after the sampling switch has opened at ff and about 6 ns after
at ss. It is back at vref within 21 ns of smp falling at ss, well inside the 125 ns before D11.

## Reset weights

The weights testbench (benches/weights.sp) loads the array as in the converter: both sampling switches,
the comparator on the top plates (held in reset so that its kickback stays out of the steps) and all 22
drivers behind sky130_fd_sc_hd buffers. It runs two conversions. The first samples +0.1 V and takes the
decisions of an input just above mid-scale (D11 = 1, then all 0). The second samples -0.1 V and takes the
mirror decisions. Every capacitor therefore moves once on each side while the common mode walks down
exactly as in a conversion. The held difference is read at every evaluation instant (7 T to 18 T).

The hold gain g is the held difference over the input difference, from the two samples, so that offset
from charge injection drops out. The weights in LSB of the output (2 × 1.5 V / 1024) are
W_k = step(C_(k-1)) / g / LSB for k = 11 down to 1, and W_0 = W_1 / 2. The post script (measure/weights.py)
prints the weights of each side and their mean, the sum of each side, g and the held offset, which is the
mean of the two samples. An input at positive full scale is cancelled by the p-side steps alone and one at
negative full scale by the n-side steps, so the row weight_sum holds the sum of the worse side to at least
512.5 LSB (design review R3-3).

Before the conversions the deck finds the operating point of hold and runs three small AC analyses at 1 MHz.
With one volt of AC on vref, every bottom plate follows through its driver, and the top plate moves by the
coupled part of its capacitance over the total. A current injected into each top plate then gives the
total CT. The rest, from the switch pair, the comparator input, the wiring and the plate-to-substrate
parasitic, does not scale with the MIM, and the row topplate_share holds it to 2% of CT on the worse side
(design review R3-1 and DR-8). The floating top plates settle near ground in that operating point (0.005 V
at ss, 0.06 V at tt and 0.12 V at ff), close to where a conversion ends and where the switch junctions are
largest. The topplate_charge testbench shows how little the total moves with the plate voltage. At tt and -20 C
it reads 1039.0 fF at 0.02 V and 1037.2 fF at 1.42 V (`signoff sim signoff/sar_adc.toml topplate_charge
--corner tt`), against 1038.2 fF here from `make weights`.

Both rows run at every corner over three mismatch samples. These are the figures of
`signoff sim signoff/sar_adc.toml weights topplate_charge --corner tt,ss,ff --samples 3 -j 2`:

| corner | weight sum, worse side | fixed share of CT | CT | fixed part | g | held offset |
|---|---|---|---|---|---|---|
| tt | 517.88 to 517.91 LSB | 2.011 to 2.012% | 1038 fF | 20.9 fF | 0.96962 to 0.96968 | -72 to 152 uV |
| ss | 519.08 to 519.10 LSB | 1.786 to 1.787% | 1234 fF | 22.0 fF | 0.96980 to 0.96984 | -131 to 119 uV |
| ff | 515.84 to 515.95 LSB | 2.291 to 2.292% | 865 fF | 19.8 fF | 0.97025 to 0.97046 | -85 to 236 uV |

The sum moves by less than 0.15 LSB over the samples, because a mismatch draw moves each capacitor and CT
together. The share misses its 2% at tt and ff. The fixed part changes far less than the MIM over the
corners, so the share follows CT, which is 17% smaller at ff (cap low) than at tt. The held offset shows how
well the two sides match (switch pairs, range drivers and arrays), and it stays below 0.1 LSB. The
specification sets no limit on offset, so the row held_offset only reports it.

### Reset-weight package

scripts/gen_weights.py runs the same deck once in ngspice at tt, 1.8 V and 27 C without mismatch. It puts
its own .lib call, the kit's cell library, the temperature and the parameters after the title line, where
signoff would supply them, and reuses the post script's arithmetic. It writes the SystemVerilog package
sar_weights_pkg with each weight rounded to 6 fractional bits, and a JSON file beside it with the steps, g,
CT, the fixed share and the weights as floats. It stops with a message if ngspice fails or a measurement is
missing, and refuses weights that do not fall from W11 to W7, that do not fit 16 bits, or that sum to less
than 512.

```
make weights
python3 scripts/gen_weights.py --out rtl/sar_weights_pkg.sv --cdac build/extracted/sar_cdac.spice
```

The second form loads another netlist of the array in place of analog/sar_cdac.spice, for example the one
that `signoff extract signoff/sar_cdac.toml sar_cdac` writes once the array is drawn.

At tt the run gives these values:

| capacitor | step | weight | value |
|---|---|---|---|
| C10 | 725.18 mV | W11 | 255.281 |
| C9 | 362.67 mV | W10 | 127.672 |
| C8 | 181.23 mV | W9 | 63.797 |
| C7 | 90.576 mV | W8 | 31.891 |
| C6 | 45.275 mV | W7 | 15.938 |
| C5 | 22.633 mV | W6 | 7.969 |
| C4 | 22.177 mV | W5 | 7.812 |
| C3 | 11.088 mV | W4 | 3.906 |
| C2 | 5.5431 mV | W3 | 1.953 |
| C1 | 2.7710 mV | W2 | 0.969 |
| C0 | 1.3850 mV | W1 | 0.484 |
| | | W0 | 0.250 |

g is 0.9696 (1 - Ce/CT would give 0.9698), CT is 1.038 pF, the fixed part is 2.01% of it and the weights
sum to 517.9.

## Testbenches

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| cdac_settle | settle_mv, C10 error 125 ns after its driver input switches | 0.00003 | 0.0001 | 0.0002 |
| cdac_settle | step_mv, C10 step | 725.7 | 727.4 | 723.7 |
| cdac_settle | mid_min_v, lowest bridge node with every capacitor switched on one side | -0.033 | -0.027 | -0.037 |
| cdac_settle | mid_end_v, bridge node once that last step has settled | 0.032 | 0.030 | 0.034 |
| cdac_settle | mid_max_v, highest bridge node | 1.502 | 1.502 | 1.503 |
| cdac_settle | ce_return_ns, C6 bottom plate within 10 mV of vref after smp falls | 14.6 | 20.6 | 11.4 |
| cdac_settle | droop_mv_per_us, held difference at +full scale | -0.002 | -0.001 | -0.074 |
| range_tg | distortion_dbc, worst harmonic of the input gate into 2 Cu at 97.7 kHz | -90.1 | -85.1 | -95.7 |

range_tg at ss and 85 C gives -86.0 dBc, and at ff with 1.71 V it gives -92.4 dBc. At those two crossings
cdac_settle reads a C10 error below 0.0001 mV, a C6 return of 24 ns (ss, 85 C) and 17 ns (ff, 1.71 V), and
a bridge node between -0.033 V and 1.503 V. cdac_hold samples eight DC levels from -1.3 V to +1.3 V through
the switches and range drivers and fits a line to the held difference at 7 T:

| corner | bend_mv (largest departure from the line) | gain_large (slope of the line) | gain_small (slope at ±0.05 V) |
|---|---|---|---|
| tt | 0.102 | 0.97015 | 0.96987 |
| ss | 0.095 | 0.96983 | 0.97009 |
| ff | 0.278 | 0.97133 | 0.97069 |

The bridge node dips about 30 mV below ground for about 1 ns when C0 switches, because the edge couples
through the LSB bottom plates that are already at 0 before their drivers pull them back. No junction
conducts at that level, and the node settles at 0.03 V.
