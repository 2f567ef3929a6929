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
parasitic that does not scale with the MIM to stay under 2% of CT, and in hold each top plate carries
these fixed loads at tt:

| load on top_p | capacitance |
|---|---|
| sar_bootstrap (5 um switch and dummy) | 8.7 fF |
| sar_comparator input in reset | 3.0 to 3.4 fF |
| top-plate trunk to ground, extracted | 2.9 fF |
| total | about 15 fF |

A 1.95 um unit (CT near 0.59 pF) put the fixed part, then 20 fF with an 8 um switch, at 3.4% of CT,
and the weights summed to 510.7 LSB, so the top codes were lost. With 2.65 um the unit is 15.7 fF at
tt and CT is 1.04 pF a side in the schematic (1.12 pF in the extraction, see Layout below). The 8 um
switch still left 2.29% at ff, where cap low shrinks CT and the fixed part hardly moves, so the
switch was narrowed to 5 um. The row topplate_share now reads 1.35% at tt and 1.51% at ff on the
extracted array. kT/C comes to about 0.11 mV rms differential at ff and 85 C.

| corner | Cu | note |
|---|---|---|
| tt | 15.7 fF | 2 fF/um2, 0.15 um growth |
| ss (cap high) | 18.7 fF | |
| ff (cap low) | 13.0 fF | the share of the fixed part is largest here |

## Wire-load estimates

The kit's MIM model has no plate-to-substrate term, so the schematic carried these estimates until the
array was drawn. The benches now simulate the extracted array instead, and the section below compares it
with them.

| net | estimate | basis |
|---|---|---|
| each bottom plate | 0.65 fF a unit | met3 at 12.4 aF/um2 and 41 aF/um over a 2.93 um plate, plus 0.07 fF of strap |
| top_p, top_n | 5 fF | short met4 trunk to the switch and comparator |
| mid_p, mid_n | 3 fF wiring plus 1.3 fF of bridge bottom plate | |

## Layout

layout/sar_cdac.tcl draws both sides in one cell in Magic, from the kit's MIM generator, and `make layout`
writes build/layout/sar_cdac.gds. The p side sits left of the centre line and the n side is its mirror
image. Each side is a grid of 13 rows by 11 columns of unit slots at a 5.71 um by 4.25 um pitch, inside
a ring of dummy units. The 1.2 um gap between met3 plates keeps every capm 1.4 um from the next plate
(capm.11 asks 1.34 um). The generated unit has its met4 end contact to the met3 plate on the side that
faces the centre line.

![sar_cdac layout](sar_cdac_layout.png)

The picture comes from `make png` (layout/png.py, KLayout) and shows met1 (blue), met2 (pink), met3
(green), capm (yellow) and met4 (red).

### Floorplan and centroid map

The middle five columns hold the MSB array and the bridge (65 slots, top plates on top_p). The three
columns on each side of them hold the LSB array and the terminating unit (63 units and one spare slot,
top plates on mid_p). Every capacitor takes pairs of slots that are point-symmetric about the centre
slot (row 6, column 5), so its centroid sits exactly there. C5 takes the centre slot itself. The one
exception is the terminating unit, whose partner slot is a dummy. It never switches, so only its sum with
the LSB array matters. Pairs are dealt along a column serpentine by the lowest set bit of their index,
so C10 and C4 fall on a checkerboard and the smaller capacitors are spread between them. This is the p
side, with row 12 at the top, the outer column on the left and `.` for a dummy:

```
 .  3  4 10  9 10  9 10  4  3  4
 .  4  2  8 10  8 10  9  3  4  2
 .  0  4 10  6 10  7 10  4  1  4
 .  4  3  9 10  9 10  8  2  4  3
 .  3  4 10  9 10  9 10  4  3  4
 .  4  1  7 10  B 10  9  3  4  .
 .  2  4 10  8  5  8 10  4  2  .
 T  4  3  9 10  B 10  7  1  4  .
 4  3  4 10  9 10  9 10  4  3  .
 3  4  2  8 10  9 10  9  3  4  .
 4  1  4 10  7 10  6 10  4  0  .
 2  4  3  9 10  8 10  8  2  4  .
 4  3  4 10  9 10  9 10  4  3  .
```

The numbers are the capacitors C10 to C0, B is the bridge and T the terminating unit.

### Wiring

A met4 strip runs up each column through the top-plate contacts, and one met4 jumper in a row gap joins
the columns of each group. The top plates leave on a short trunk through a gap in the ring above
column 5, where top_p is labelled. No bottom-plate wire runs under or beside it. Apart from the strips
and jumpers where they cross a gap, the top-plate met4 stays inside the met3 plates. The two LSB groups
leave through ring gaps under columns 2 and 8 and drop to a met2 bus below the array, which the bridge's
met3 plates reach through a met1 track under column 5.

Every bottom plate goes down from the met3 end of the unit through via2 to a met2 plate under the unit,
and through via1 to a met1 track of its net under the column. The tracks end on met2 buses below the
array, labelled at the outer end. The met2 plates reach into the gaps between units, so the top-plate
strips see bottom plates under the gaps and not the substrate. Each dummy has its top plate strapped to
its met4 end contact and its met3 plate on a vss track, so LVS drops it as a shorted dummy. The vss and
vdum buses join the two sides, and a substrate tap on the vss bus ties the substrate to vss.

### Area and capacitances

The cell is 149.2 um by 72.9 um, 0.0109 mm2 (signoff's sar_cdac.area_um2) against the 0.03 mm2 budget. signoff's drc (KLayout deck and
Magic's full rules) and lvs pass, with 256 devices and 28 ports matched.

The table compares the extracted capacitances with the estimates. They come from
`signoff extract signoff/sar_cdac.toml sar_cdac` (capacitance only), and both sides give the same values.
"To vss" includes the substrate.

| net | estimate | extracted to vss | extracted to other nets |
|---|---|---|---|
| top_p | 5 fF | 2.87 fF | 2.88 fF to mid_p, 81.4 fF to its own bottom plates |
| mid_p | 4.3 fF | 8.82 fF | 2.88 fF to top_p, 1.18 fF to vdum, 96.2 fF to bottom plates |

With the 5 um switch and the comparator the fixed top-plate part comes to about 15 fF (18.2 fF with the
8 um switch, against 20.3 fF estimated then). Magic counts the met4 contact over each capm as met4-to-met3 capacitance, 0.84 fF for a
lone unit and about 1.25 fF a unit in the array, where the strips add to it. It appears on every unit and
links its own two plates, so it scales the array (CT grows by about 8%) and adds nothing to the fixed
part. We have not checked it against another extractor. If it is not real, CT is 8% smaller and the
share of the fixed part is about 8% larger, 1.63% instead of 1.51% at ff, still under 2%. It also accounts for most of the coupling between top_p and mid_p (2.5 fF from the two bridge units)
and for the 1.18 fF between mid_p and vdum (the terminating unit). The bridge node gets 8.8 fF to vss,
twice the estimate, mostly from the bridge's met3 plates, its wiring and the LSB units next to the ring.
The 4.5 fF above the estimate adds to CPL and moves the LSB weights by about 0.4%.

The bottom plates carry more than the estimate because of the met2 plates, tracks and buses. That loads
only the drivers, and the coupling between bottom plates is larger still (100 to 140 fF for C10 and C4).

| capacitor | units | estimate to vss | extracted to vss | to top_p | to mid_p |
|---|---|---|---|---|---|
| C10 (bp10) | 32 | 20.8 fF | 43.2 fF | 40.2 fF | 10.9 fF |
| C9 (bp9) | 16 | 10.4 fF | 21.3 fF | 20.0 fF | 4.7 fF |
| C8 (bp8) | 8 | 5.2 fF | 12.3 fF | 10.4 fF | 1.2 fF |
| C7 (bp7) | 4 | 2.6 fF | 14.3 fF | 5.0 fF | 0.4 fF |
| C6 (bp6) | 2 | 1.3 fF | 10.1 fF | 2.6 fF | 0.1 fF |
| C5 (bp5) | 1 | 0.65 fF | 3.2 fF | 1.4 fF | 1.7 fF |
| C4 (bp4) | 32 | 20.8 fF | 56.9 fF | 1.0 fF | 39.4 fF |
| C3 (bp3) | 16 | 10.4 fF | 27.2 fF | 0.5 fF | 19.8 fF |
| C2 (bp2) | 8 | 5.2 fF | 21.8 fF | 0.3 fF | 10.4 fF |
| C1 (bp1) | 4 | 2.6 fF | 15.2 fF | 0.2 fF | 5.3 fF |
| C0 (bp0) | 2 | 1.3 fF | 12.4 fF | 0.0 fF | 2.4 fF |
| termination (vdum, both sides) | 2 | 1.3 fF | 29.1 fF | | 1.2 fF a side |

The direct couplings from the LSB bottom plates to top_p bypass the bridge, so they raise the LSB
weights a little. Calibration takes that out with the rest of the bridge error.

The array's own row, switch_sfdr_extracted, reads 99.04 dB at ss and 85 C
(`signoff run signoff/sar_cdac.toml -j 2`). The planted fault tests/faults/cdac_centroid_slip.patch
deals one C9 slot of the map to C8, and lvs finds it.

## Drivers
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

Both rows run at every corner over three mismatch samples, on the extracted array. These are the
figures of `signoff run signoff/sar_adc.toml -j 6`:

| corner | weight sum, worse side | fixed share of CT | held offset |
|---|---|---|---|
| tt | 521.18 to 521.20 LSB | 1.345 to 1.346% | -24 to 92 uV |
| ss | 521.89 to 521.91 LSB | 1.205 to 1.206% | -25 to 95 uV |
| ff | 520.03 to 520.07 LSB | 1.510 to 1.511% | -19 to 91 uV |

The sum moves by less than 0.05 LSB over the samples, because a mismatch draw moves each capacitor
and CT together. The fixed part changes far less than the MIM over the corners, so the share follows
CT, which is 17% smaller at ff (cap low) than at tt. The held offset shows how well the two sides
match (switch pairs, range drivers and arrays), and it stays below 0.05 LSB. The specification sets
no limit on offset, so the row held_offset only reports it. Before the switch was narrowed and the
array drawn, the same rows read 515.84 LSB and 2.29% at ff on the schematic, and the share missed
its 2% at tt and ff.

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

The Makefile uses the second form, with the extraction that `make extract` writes through
`signoff extract signoff/sar_cdac.toml sar_cdac`. At tt the run gives these values:

| capacitor | step | weight | value |
|---|---|---|---|
| C10 | 728.56 mV | W11 | 256.430 |
| C9 | 364.22 mV | W10 | 128.194 |
| C8 | 182.46 mV | W9 | 64.219 |
| C7 | 90.954 mV | W8 | 32.013 |
| C6 | 45.593 mV | W7 | 16.047 |
| C5 | 22.964 mV | W6 | 8.082 |
| C4 | 23.393 mV | W5 | 8.234 |
| C3 | 11.631 mV | W4 | 4.094 |
| C2 | 5.9330 mV | W3 | 2.088 |
| C1 | 2.9714 mV | W2 | 1.046 |
| C0 | 1.3762 mV | W1 | 0.484 |
| | | W0 | 0.242 |

g is 0.9698, CT is 1.116 pF, the fixed part is 1.34% of it and the weights sum to 521.2. W5 is above
W6 here because the extracted couplings from the LSB bottom plates to top_p and from mid to top_p
raise the LSB weights by about 3%. The generator checks the order only from W11 to W7.

## Testbenches

These figures are from `signoff sim signoff/sar_adc.toml cdac_settle cdac_hold range_tg --corner
tt,ss,ff -j 8`, on the extracted array with the 5 um switch. No row uses these benches, so CI does not
run them.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| cdac_settle | settle_mv, C10 error 125 ns after its driver input switches | 0.00004 | 0.00004 | 0.0001 |
| cdac_settle | step_mv, C10 step | 728.7 | 730.0 | 727.3 |
| cdac_settle | mid_min_v, lowest bridge node with every capacitor switched on one side | -0.008 | -0.006 | -0.008 |
| cdac_settle | mid_end_v, bridge node once that last step has settled | 0.036 | 0.034 | 0.039 |
| cdac_settle | mid_max_v, highest bridge node | 1.502 | 1.502 | 1.503 |
| cdac_settle | ce_return_ns, C6 bottom plate within 10 mV of vref after smp falls | 19.9 | 28.1 | 15.1 |
| cdac_settle | droop_mv_per_us, held difference at +full scale | -0.002 | -0.001 | -0.027 |
| range_tg | distortion_dbc, worst harmonic of the input gate into 2 Cu at 97.7 kHz | -90.1 | -85.1 | -95.7 |

cdac_hold samples eight DC levels from -1.3 V to +1.3 V through the switches and range drivers and
fits a line to the held difference at 7 T:

| corner | bend_mv (largest departure from the line) | gain_large (slope of the line) | gain_small (slope at ±0.05 V) |
|---|---|---|---|
| tt | 0.078 | 0.97008 | 0.96988 |
| ss | 0.062 | 0.96980 | 0.97003 |
| ff | 0.219 | 0.97091 | 0.97024 |

On the schematic the bridge node dipped about 30 mV below ground for about 1 ns when C0 switched, and on the extracted array it dips about 8 mV, because the edge couples
through the LSB bottom plates that are already at 0 before their drivers pull them back. No junction
conducts at that level, and the node settles at 0.03 V.
