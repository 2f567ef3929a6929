# Comparator

The comparator (analog/sar_comparator.spice) is a StrongARM latch turned upside down: a
pfet_01v8_lvt input pair at L = 0.35 um sits under a pfet tail, the integrating and latch nodes are
reset to ground, and an SR latch of NAND gates holds each decision for the logic. We use pfets at the
input because monotonic switching walks the top plates from about 0.77 V at D11 down to about
0.02 V at D0, and nine of the twelve decisions are made below 0.15 V.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | in | top plates of the CDAC |
| clkc | in | high evaluates, low resets |
| outp, outn | out | static full-swing decision, outp high when inp was higher |
| vdd, vss | supply | |

## Operation

While clkc is low, an internal inverter holds the tail off and the reset nfets pull both integrating
nodes (intp, intn) and both latch nodes (latp, latn) to ground. The latch buffers then drive both
inputs of the SR latch high, so outp and outn keep the last decision.

When clkc rises, the tail turns on and the pair charges the integrating capacitors. The side with the
lower input draws more current, so its integrating node leads. Once the integrating nodes pass the
threshold of the cross-coupled pfets, the latch nodes start to rise and the nfets complete the
regeneration. With inp above inn, latn goes high and outp is set. All internal nodes end at vdd
except the losing latch node, so nothing draws current until the next reset apart from leakage.

| device | size | why |
|---|---|---|
| tail | pfet_01v8, 0.5/1 um | about 12 uA at tt (7 uA at ss, 17 uA at ff), low enough that the pair runs near weak inversion |
| input pair | pfet_01v8_lvt, 6/0.35 um, two fingers | headroom at vcm = 0.8 V, kept small for the top-plate load and kickback |
| integrating capacitors | cap_mim_m3_1, 3 um square (20 fF, about 34 fF with the drawn wiring) | set the window and the pair's share of the noise |
| latch pfets | pfet_01v8_lvt, 20/0.35 um, two fingers | lower the latch nodes' kT/C as referred to the input, and hold the offset change between vcm 0 and 0.05 V |
| latch nfets | nfet_01v8, 1/0.15 um | finish the regeneration |
| reset nfets | nfet_01v8, 0.5/0.15 um | clear about 40 fF well inside the 125 ns reset phase |

The cross-coupled pfets are lvt. At vcm = 0 the tail settles only about 0.5 V (ff) to 0.65 V (tt)
above the inputs, and with standard pfets the integrating nodes reached the tail before the latch took over.
The pair then went into triode, its gain collapsed and the latch's own mismatch decided.

Even with lvt latch pfets the pair leaves saturation at vcm = 0 before the latch nodes reach the
nfets' threshold. The gain from the input to the latch is then only about 2.3 at ff and 85 C, 3.6
at tt and 5 at ss, against 6 to 10 at 0.75 V, so the latch nodes' own kT/C becomes the largest
noise term near ground. The earlier sizes (tail 0.5/0.5 um, 25 fF, latch pfets 2 um) gave
0.79 mV there at ff. Half the tail current raises the pair's gm/I, the wider latch pfets bring
transconductance together with their capacitance, and 30 fF lowers the pair's own term. Extra
capacitance on the latch nodes did not help at vcm = 0, because the input-referred factor grew
with it. The record of what was tried is below.

## Testbenches

`comparator` drives each input through a 23 kOhm high_po resistor into 1.04 pF of MIM capacitance
(the array's CT), clocks the comparator from a buf_4 at 4 MHz with clkc high for the first 125 ns,
and loads each output with a buf_2. Six decisions alternate in sign at ±0.25 mV about vcm, so the
latch must flip every time. measure/decision.py times each decision from the 50% rising crossing of
clkc to the crossing of vdd/2 by the output that must go high. A decision of the wrong sign, or one
that has not resolved by the end of the evaluation phase, is counted in wrong_decisions (held at 0
by the row comparator_sign), and then no decision time is printed, so the timing row fails too.
Fewer than two timed decisions of either sign is a fault of the bench and stops the run. It also
prints the largest input excursion during evaluation (kickback_mv, and kickback_diff_mv for
inp - inn) and the comparator's supply energy per clock period (energy_fj).

The deck runs with reltol = 1e-5 and a 0.2 ns step ceiling. At the default reltol, or with a 0.5 ns
ceiling, a 0.05 mV input resolved the wrong way, and with these settings it resolves correctly.

`comparator_noise` is an estimate from .noise and kT/C, since ngspice has no periodic noise
analysis. It adds three terms in power and prints each:

| figure | term |
|---|---|
| noise_pair_mv | the pair's noise over the integration window, from .noise of a held copy |
| noise_latch_mv | kT/C of the latch nodes, times latch_factor |
| noise_integrating_mv | kT/C of the integrating nodes, times integrating_factor |
| noise_mv | the total, judged by the row comparator_noise |

A clocked copy with the array's load gives the window T, from the tail turning on until the latch
nodes leave ground. The held copy has clkc high, its integrating nodes held at half of the window's
swing and its latch nodes at ground through 1 H inductors, and its input-referred noise is
integrated from 1 kHz to 1/(2T), the noise bandwidth of a box integrator of length T. Without the
inductors the only DC solution is the metastable latch with the pair in triode. The window leaves
out the gain that the pair still adds while the latch nodes rise, so this term errs high.

Both reset switches open at the start of evaluation and leave kT/C on their nodes. A third copy,
held like the second, gives the differential capacitance of each node pair from a 100 MHz test
current (latch_cap_ff and integrating_cap_ff), and the differential kT/C is kT over that
capacitance. To refer it to the input, the clocked copy gets a 90 ps pulse of differential current
into one node pair just after reset opens, sized to leave exactly 10 mV across the pair. A
successive-approximation search over the input finds the offset with the pulse in each direction,
and half the difference over 10 mV is the factor. In the earlier design at tt and vcm = 0, a 10 mV
shift of one latch pfet's threshold gave the same factor within 5%. The bench also prints the input capacitance of a
copy in reset (input_cap_ff), which is the load that the CDAC budgets on each top plate. The
inductors are 1 pH through every transient, because at 1 H the held latch regenerates against them
and stops the run.

`comparator_offset` finds the input difference at which the decision flips, by a 16-step binary
search over ±64 mV with one evaluation phase per step. One run searches at the run's common mode,
then at 0 and at 0.05 V, and all three see the same mismatch draw. It prints offset_mv,
offset_at_0_mv, offset_at_50m_mv and offset_change_mv, the magnitude of the change between the two
low ones. A search that ends at either limit prints nothing, so its row fails.

| row | figure | limit |
|---|---|---|
| comparator_offset_change | offset_change_mv, three samples at tt, ss and ff | at most 1.46 mV |
| comparator_offset | offset_mv at 0.75 V, same runs | reported (stretch) |
| comparator_offset_fine | offset_at_0_mv, same runs | reported (stretch) |

The decisions D5 to D0 are made between about 0.05 V and 0.02 V, and the array has no redundancy
left after D6. An offset that moves between them is therefore a code error that calibration cannot
remove, while a constant offset is only reported. The limit is half an LSB (2.93 mV), which keeps
every code.

## Results

The comparator is now drawn (doc/layout.md), and its rows are judged on the extraction. Drawing
it cut the integrating capacitors from 30 to 20 fF and widened the latch pfets from 16 to 20 um.
On the extraction, in the clean-clone CI of 673bbd3, the decision takes 23.4 ns at worst (ss, vcm
0.8 V), the noise is 0.428 mV at worst (ff, vcm 0) and 0.270 mV at tt and vcm 0, and the offset
change between vcm 0 and 0.05 V is 0.76 mV at worst. The rest of this section is the record of the
schematic before it was drawn.

Schematic with junction areas and wire-load estimates, at the specification's corners (ss at 1.71 V
and -20 C, tt at 1.8 V and 27 C, ff at 1.89 V and 85 C). Decision time is the worst over both signs,
energy is per clock period. The decision, energy and kickback columns are from
`signoff sim signoff/sar_adc.toml comparator --corner tt,ss,ff -j 2`, the others from
`signoff sim signoff/sar_adc.toml comparator_noise --corner tt,ss,ff -j 2`.

| corner | vcm (V) | window (ns) | pair (mV) | latch factor | latch (mV) | integrating factor | integrating (mV) | noise_mv | decision_ns | energy_fj | kickback_mv | kickback_diff_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.71 | 0.200 | 0.275 | 0.190 | 0.115 | 0.052 | 0.281 | 9.48 | 688 | 9.7 | 0.20 |
| tt | 0.05 | 3.71 | 0.200 | 0.236 | 0.163 | 0.114 | 0.052 | 0.263 | 9.39 | 684 | 9.4 | 0.23 |
| tt | 0.15 | 3.72 | 0.200 | 0.191 | 0.132 | 0.111 | 0.051 | 0.244 | 9.30 | 681 | 8.7 | 0.28 |
| tt | 0.45 | 3.79 | 0.198 | 0.145 | 0.100 | 0.108 | 0.049 | 0.227 | 9.50 | 647 | 6.6 | 0.21 |
| tt | 0.75 | 4.08 | 0.189 | 0.131 | 0.091 | 0.108 | 0.049 | 0.215 | 10.99 | 650 | 4.4 | 0.18 |
| tt | 0.8 | 4.18 | 0.190 | 0.129 | 0.089 | 0.108 | 0.049 | 0.215 | 11.30 | 648 | 4.0 | 0.17 |
| ss | 0 | 7.39 | 0.135 | 0.196 | 0.123 | 0.068 | 0.027 | 0.185 | 13.82 | 543 | 6.8 | 0.15 |
| ss | 0.05 | 7.40 | 0.135 | 0.169 | 0.106 | 0.068 | 0.027 | 0.174 | 13.73 | 540 | 6.5 | 0.17 |
| ss | 0.15 | 7.42 | 0.135 | 0.140 | 0.088 | 0.069 | 0.027 | 0.163 | 13.66 | 530 | 5.9 | 0.18 |
| ss | 0.45 | 7.65 | 0.134 | 0.112 | 0.070 | 0.072 | 0.028 | 0.154 | 14.50 | 511 | 4.0 | 0.10 |
| ss | 0.75 | 8.95 | 0.125 | 0.103 | 0.064 | 0.074 | 0.029 | 0.144 | 17.29 | 493 | 2.0 | 0.09 |
| ss | 0.8 | 9.44 | 0.127 | 0.101 | 0.063 | 0.074 | 0.029 | 0.145 | 18.27 | 491 | 1.7 | 0.08 |
| ff | 0 | 1.86 | 0.315 | 0.441 | 0.332 | 0.205 | 0.110 | 0.471 | 7.96 | 1532 | 13.1 | 0.28 |
| ff | 0.05 | 1.87 | 0.313 | 0.373 | 0.281 | 0.199 | 0.107 | 0.434 | 7.87 | 1516 | 12.7 | 0.31 |
| ff | 0.15 | 1.88 | 0.311 | 0.289 | 0.218 | 0.186 | 0.100 | 0.393 | 7.75 | 1518 | 11.9 | 0.38 |
| ff | 0.45 | 1.92 | 0.309 | 0.192 | 0.145 | 0.160 | 0.086 | 0.352 | 7.59 | 1485 | 9.5 | 0.44 |
| ff | 0.75 | 2.00 | 0.291 | 0.166 | 0.125 | 0.152 | 0.082 | 0.327 | 8.36 | 1486 | 7.0 | 0.26 |
| ff | 0.8 | 2.02 | 0.292 | 0.164 | 0.124 | 0.152 | 0.081 | 0.327 | 8.60 | 1498 | 6.5 | 0.25 |

The differential latch capacitance is 8.7 to 8.9 fF and the integrating one 17 to 23 fF. Noise is
largest at vcm = 0 at every corner, and the worst total is 0.471 mV at ff. Differential kickback
stays below 0.5 mV and comes after the outputs have switched.

The same benches at the crossings that the specification's ranges allow, with `--at vdd=1.71` at ff
and `--at temp=85` at ss:

| crossing | noise_mv, vcm 0 to 0.8 V | decision_ns | energy_fj |
|---|---|---|---|
| ff, 1.71 V, 85 C | 0.324 to 0.473 | 9.71 to 11.16 | 1136 to 1170 |
| ss, 1.71 V, 85 C | 0.237 to 0.306 | 13.51 to 17.15 | 606 to 649 |

The input capacitance in reset is 2.98 fF at vcm = 0 and 3.41 fF at 0.75 V at tt (2.93 to 3.68 fF
over all corners), the same as with the earlier sizes because the pair did not change.

Three mismatch samples, from
`signoff sim signoff/sar_adc.toml comparator_offset --corner tt,ss,ff --samples 3 -j 2`, with
offsets in mV of inp - inn:

| corner | sample | at 0.75 V | at 0 V | at 0.05 V | change |
|---|---|---|---|---|---|
| tt | 1 | 10.08 | 12.40 | 11.78 | 0.62 |
| tt | 2 | -1.61 | -0.16 | -0.57 | 0.42 |
| tt | 3 | -1.16 | -0.87 | -0.95 | 0.08 |
| ss | 1 | 9.82 | 11.42 | 10.97 | 0.45 |
| ss | 2 | -1.93 | -1.04 | -1.31 | 0.27 |
| ss | 3 | -1.20 | -1.02 | -1.08 | 0.05 |
| ff | 1 | 10.39 | 14.85 | 13.77 | 1.08 |
| ff | 2 | -1.40 | 1.65 | 0.94 | 0.70 |
| ff | 3 | -1.19 | -0.60 | -0.73 | 0.13 |

The part of the offset that moves with vcm comes from the latch, whose mismatch is divided by the
smaller gain near ground. The same bench and seeds on the earlier schematic gave changes of up to
2.22 mV at tt, 1.50 mV at ss and 3.68 mV at ff, and the offset at vcm = 0 reached 30.9 mV at ff.

## Noise at low common mode, the record

Each line is the earlier design with the change shown, run with the benches of this tree as
`signoff sim signoff/sar_adc.toml comparator_noise --corner ff --at vcm=0 -j 2` (likewise tt at
vcm = 0 and ff at vcm = 0.8) and `signoff sim signoff/sar_adc.toml comparator --corner ss --at
vcm=0.8 -j 2`. The noise columns are noise_mv, with the pair, latch and integrating terms in
parentheses at ff. The kept line differs from the results above (0.471 mV) only in the junction
perimeters of the latch pfets.

| change | ff, vcm 0 | tt, vcm 0 | ff, vcm 0.8 | decision_ns, ss, 0.8 V | energy_fj, ss, 0.8 V |
|---|---|---|---|---|---|
| none (tail 0.5/0.5 um, 25 fF, latch pfets 2 um) | 0.786 (0.375, 0.675, 0.143) | 0.442 | 0.433 | 8.12 | 306 |
| 9 fF MIM on each latch node | 0.735 (0.357, 0.631, 0.118) | 0.422 | 0.369 | 10.84 | 348 |
| 25 fF MIM on each latch node | 0.737 (0.341, 0.645, 0.099) | 0.433 | 0.353 | 14.99 | 432 |
| tail L = 1 um | 0.684 (0.336, 0.583, 0.128) | 0.393 | 0.386 | 12.83 | 307 |
| tail L = 2 um | 0.614 (0.293, 0.527, 0.117) | 0.355 | 0.355 | 21.61 | 322 |
| integrating capacitors 50 fF | 0.669 (0.312, 0.578, 0.126) | 0.371 | 0.398 | 12.70 | 474 |
| input pair W = 8 um (input +0.95 fF) | 0.739 (0.348, 0.639, 0.126) | 0.410 | 0.398 | 8.19 | 316 |
| latch pfets W = 8 um | 0.634 (0.396, 0.476, 0.138) | 0.367 | 0.404 | 8.99 | 366 |
| latch pfets W = 12 um | 0.580 (0.372, 0.425, 0.132) | 0.350 | 0.392 | 9.63 | 406 |
| latch pfets W = 24 um | 0.516 (0.372, 0.338, 0.118) | 0.310 | 0.375 | 11.91 | 522 |
| tail L = 1 um, latch pfets 12 um | 0.519 (0.334, 0.379, 0.118) | 0.307 | 0.347 | 15.44 | 411 |
| tail L = 0.75 um, latch pfets 16 um, 30 fF | 0.491 (0.326, 0.348, 0.116) | 0.300 | 0.357 | 14.65 | 480 |
| tail L = 1 um, latch pfets 16 um, 30 fF (kept) | 0.473 (0.315, 0.334, 0.111) | 0.281 | 0.342 | 17.97 | 483 |

Some changes were worse or could not be kept:

- Latch pfets with their wells on their sources trip earlier, which halves the window, and gave
  0.843 mV.
- lvt latch nfets made no difference (0.635 mV with 8 um latch pfets).
- Standard-Vt latch pfets, 16/0.15 um with the kept tail and capacitors, gave 1.70 mV, and lvt
  latch pfets at L = 0.5 um gave 0.682 mV.
- Kicking the latch nodes below ground with a delayed clock edge through 1 to 5 fF gave 0.68 to
  0.35 mV, but from 2 fF up it took them to -0.5 to -0.68 V. That puts about 2.4 V across the gate oxide of the
  latch buffers' pfets and turns the reset nfets back on, which resets the latch nodes a second
  time where the estimate does not see it.
- Turning the tail off once a latch node is sensed high stopped the hold leakage at ss, but the
  winning latch node then settled at the threshold of the gate that sensed it. Energy rose to 1 to
  12 pJ at tt and ff, and one version made wrong decisions at ff.

## Open points

- The worst noise is 0.471 mV at ff and vcm = 0, within the specification's 0.5 mV but with little
  margin, and 0.26 to 0.28 mV at tt at vcm 0 to 0.05 V. The architecture's 0.25 mV budget for the
  fine decisions is met at ss, missed by about 0.03 mV at tt and by 0.2 mV at ff. None of the sizes
  tried goes further at acceptable energy, so reaching it needs the fine decisions' common mode held
  higher.
- Energy is 0.65 to 0.69 pJ a decision at tt and about 1.5 pJ at ff and 85 C, against 0.40 and
  0.68 pJ at vcm = 0 before. Most of the rise is the wide lvt latch pfets, which conduct while the
  winning node climbs to vdd and leak for the rest of the evaluation phase. Twelve decisions a
  conversion at 200 kS/s then cost about 1.6 uW at tt.
- The slowest decision is 18.3 ns at ss and 0.8 V, within the 25 ns row but above the 12 ns that
  the architecture's budget gives it.
- The offset change row has three samples. Sample 1 at ff uses 1.08 of its 1.46 mV.
- The noise estimate takes the latch's noise as the kT/C of its nodes when reset opens. The latch
  devices' own noise during regeneration is not modelled further.
- The common-mode kickback reaches 13 mV at vcm = 0 and ff. It returns in the reset phase.
