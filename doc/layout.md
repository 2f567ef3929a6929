# Drawn blocks

Every analog block of the converter is drawn in Magic by a short Tcl script in layout/, which
places the kit's own devices (magic::gencell) and paints the wires between them. `make layout`
writes build/layout/NAME.gds, and each block has its own configuration, signoff/NAME.toml, that
runs DRC in the kit's KLayout deck and in Magic, LVS against analog/NAME.spice, a capacitance-only
extraction and the block's own locked row on that extraction. signoff/sar_adc.toml gives all five
blocks their layouts, so every converter, block and model testbench simulates the extractions. The
top level is not drawn, so the wires between the blocks stay estimates in analog/sar_wires.spice.

| block | size (um) | area (um2) | locked row on the extraction |
|---|---|---|---|
| sar_cdac | 149.2 x 72.9 | 10866 | switch_sfdr_extracted |
| sar_comparator | 17.1 x 37.25 | 637 | comparator_decision_drawn |
| sar_bootstrap | 73.18 x 16.04 | 1174 | switch_sfdr_drawn |
| sar_dac_driver | 2.11 x 4.73 | 10 | dac_settle_drawn |
| sar_range_driver | 32.64 x 8.70 | 284 | range_gate_drawn |

The areas are the figures NAME.area_um2 of each block's `signoff run`. The datasheet gives them
again from the sign-off run it was made from, with a picture of each layout (`make png`).

## sar_comparator

The core is mirrored about x = 0 and the output stage sits below it. At the top, inside an n-tap
ring, the input pair is one row of 3 um lvt fingers: dummy, A, B, B, A, dummy. Each finger's drain
faces the next finger of the other input, so intp and intn see the same neighbours. The tail pfet
sits on the axis between the cross-coupled latch pfets, turned so that its source and drain lie on
the axis, and the two integrating capacitors lie over the latch pfets, one a side. Below them, in a
p-tap ring, come the latch nfets and the reset nfets, again in mirror pairs. The metal2 channels of
the integrating and latch nodes run in mirror order with vdd shields between them, and clkb and clkc
run on the axis. The clock inverter, the latch buffers and the NAND SR latch sit in their own tap
rings below the core. intp, intn, latp, latn and clkb are labelled in the top cell, because the
noise testbench probes them.

Drawing the block changed two sizes. The drawn wiring adds about 14 fF to each integrating node and
11 fF to each latch node, against 1 fF estimates, which took the slow-corner decision at vcm 0.8 V
to 25.3 ns. Moving the capacitors over the latch pfets and shortening the tracks gave 24.9 ns, and
the integrating capacitors went from 31 to 20 fF to give 23.4 ns. The latch pfets went from 16 to
20 um because one mismatch draw at ff moved the offset 1.54 mV between vcm 0 and 0.05 V. The first
drawn version also had a 2.5 mV systematic offset from 0.2 fF of clkb coupling more to latp than to
latn, which the mirrored channels and the tail on the axis brought to 0.02 mV.

| figure | corner | extracted | schematic |
|---|---|---|---|
| decision_ns, vcm 0.8 V | ss | 23.42 | 16.21 |
| decision_ns, vcm 0 | ss | 17.11 | 11.74 |
| noise_mv, vcm 0 | ff | 0.428 | 0.505 |
| noise_mv, vcm 0 | tt | 0.270 | 0.301 |

These come from `signoff sim` of the comparator and comparator_noise testbenches with and without
`--schematic`, on the sources of c339078. Note that the schematic alone now misses the 0.5 mV noise
row at ff, because the drawn wiring that lowers the noise is not in it. The converter's rows are
judged on the extraction.

## sar_bootstrap

The switch is one row of sixteen transistors with the boost capacitor at its right end, each
transistor in its own guard ring. Gates rise on met1 to met2 tracks above the row (smp, smp_b, vdd,
vss), and sources, drains and bodies drop to met3 tracks below it. The top plate, the boosted gate,
the cascode node, the hold node and the drive node each run on a short met2 bar just above the row,
outside both channels. The main switch and its dummy are the same two-finger device 0.8 um apart,
with the drain in the middle. Their strips stay on li, so no top-plate metal runs beside the input
strips, and the two drains meet on the lowest bar. The capacitor's capm plate leaves on met4 and
drops through met3 1.5 um clear of the bottom plate.

The first extraction gave 94.2 dB of SFDR against 103.1 dB on the schematic. Long channel wiring on
the nodes that time the hold edge (drive 10.6 fF, cascode 11.2 fF, hold 6.3 fF) and 4.1 fF between
the smp and smp_b tracks, which switch in opposite directions, caused it. Moving those nodes to
bars, keeping smp and smp_b 1.8 um apart with the supply tracks between, and moving the bridge-node
reset to the end of the row brought it to 99.9 dB. The drawn switch adds about 1.8 fF to each top
plate (1.72 fF of it on vout, balanced between vin and vinx), which takes the fixed top-plate share
at ff from 1.51% to 1.70% of CT.

## sar_dac_driver

The nfet sits in its p-tap ring at the bottom and the pfet in its own n-well and ring above it,
with the well at vref. in is a vertical met1 strip joining the two gates and out a met2 strip
joining the drains. The vss and vref rails run over the rings and reach both cell edges, so the
twenty drivers can be placed side by side at a 2.11 um pitch and share them. A pair abutted that
way passes both DRC decks.

## sar_range_driver

One row, with n-devices along a bottom vss rail and p-devices along a top rail. From left to
right: the two 3.7 um MIM loads on one met3 bottom plate tied to vss, the smp_late inverter, the two
starving devices, the smp_b_late inverter, the low-threshold transmission gate with vin and out on
met2 on either side, the tri-state enable pair and the data pair. Every pfet has its own well and
ring. The vdd rail covers the late-clock pfets and a separate vref rail the tri-state pfets.
smp_late, smp_b_late and out cross to the gate and the tri-state on three met3 tracks.

| figure | corner | extracted | schematic |
|---|---|---|---|
| range_tg distortion_dbc | tt | -89.58 | -90.11 |
| range_tg distortion_dbc | ss | -84.64 | -85.13 |
| range_tg distortion_dbc | ff | -95.09 | -95.66 |

From `signoff sim signoff/sar_range_driver.toml range_tg` with and without `--schematic`.
