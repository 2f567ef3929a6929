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

The cross-coupled pfets are lvt. At vcm = 0 the tail settles only about 0.65 V above the inputs,
and with standard pfets the integrating nodes reached the tail before the latch took over. The pair
then went into triode, its gain collapsed and the latch's own mismatch decided. In six mismatch
samples at tt, four then reached the +64 mV end of the offset search at vcm = 0, while all six stayed
within ±15 mV at 0.75 V.

The integrating capacitors (25 fF each, cap_mim_m3_1) set the integration window and with it the
noise. They are also most of the energy, because both integrating nodes swing the full supply in
every decision. Wider input devices lower the noise a little but add tail capacitance, kickback and
top-plate load, so we kept W = 6 um.

## Testbenches

`comparator` drives each input through a 23 kOhm high_po resistor into 1.04 pF of MIM capacitance
(the array's CT),
clocks the comparator from a buf_4 at 4 MHz with clkc high for the first 125 ns, and loads each
output with a buf_2. Six decisions alternate in sign at ±0.25 mV about vcm, so the latch must flip
every time. measure/decision.py times each decision from the 50% rising crossing of clkc to the
crossing of vdd/2 by the output that must go high. A decision of the wrong sign, or one that has
not resolved by the end of the evaluation phase, is counted in wrong_decisions (held at 0 by the row
comparator_sign), and then no decision time is printed, so the timing row fails too. Fewer than two
timed decisions of either sign is a fault of the bench and stops the run.
It also prints the largest input excursion during evaluation (kickback_mv, and kickback_diff_mv for
inp - inn) and the comparator's supply energy per clock period (energy_fj).

The deck runs with reltol = 1e-5 and a 0.2 ns step ceiling. At the default reltol, or with a 0.5 ns
ceiling, a 0.05 mV input resolved the wrong way, and with these settings it resolves correctly.

`comparator_noise` is an estimate from .noise, since ngspice has no periodic noise analysis. A clocked
copy of the comparator gives the integration window T, from the tail turning on until the latch
nodes leave ground, and the input-referred noise of a held copy is integrated from 1 kHz to 1/(2T),
the noise bandwidth of a box integrator of length T. The held copy has clkc high and its integrating
nodes held at half of the window's swing through inductors. Without them the only DC solution is the
metastable latch with the pair in triode, which read several millivolts and is not where a decision
is made. The window leaves out the gain that the pair still adds while the latch nodes rise, so the
estimate errs high.

`comparator_offset` finds the input difference at which the decision flips by a 16-step binary
search over ±64 mV in the deck's control block, one evaluation phase per step. It is meant for
mismatch samples (`--samples`). It has no row.

## Results

Schematic with junction areas and wire-load estimates. Decision time is the worst over both signs.
With 1.04 pF on each input (the signoff run in CI) we have the ss row and the noise of the tt and ff
rows. The rest of the tt and ff rows, and both rows at 1.71 V and 85 C, are from `signoff sim` runs of
the same comparator with an earlier 0.6 pF load, which gives a larger kickback.

| corner | vcm (V) | decision_ns | noise_mv | energy_fj | kickback_mv |
|---|---|---|---|---|---|
| ss, 1.71 V, -20 C | 0 to 0.8 | 6.08 to 8.12 | 0.152 to 0.166 | 306 to 359 | 2.3 to 9.3 |
| tt, 1.8 V, 27 C | 0 to 0.8 | 3.85 to 4.35 | 0.229 to 0.248 | 342 to 396 | 8.2 to 20.2 |
| ff, 1.89 V, 85 C | 0 to 0.8 | 2.67 to 2.96 | 0.350 to 0.375 | 622 to 686 | 14.5 to 28.2 |
| ff, 1.71 V, 85 C | 0 to 0.8 | 3.27 to 3.69 | 0.338 to 0.362 | 488 to 542 | 10.9 to 23.8 |
| ss, 1.71 V, 85 C | 0 to 0.8 | 5.44 to 6.48 | 0.245 to 0.261 | 337 to 387 | 6.0 to 16.4 |

Every run covered vcm = 0, 0.05, 0.15, 0.45, 0.75 and 0.8 V. Noise is largest at or near vcm = 0 at
every corner. Decisions are slowest at 0.8 V at ss and tt and at 0 V at ff. Differential kickback
stays below 0.9 mV and comes after the outputs have switched.

The offset is zero within the search's 2 uV step without mismatch. Six mismatch samples at tt gave:

| vcm (V) | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 | sample 6 |
|---|---|---|---|---|---|---|
| 0 | 22.16 | 6.06 | 0.07 | 14.15 | 14.32 | -19.77 |
| 0.05 | 19.95 | 4.75 | -0.16 | 13.23 | 13.49 | -19.50 |
| 0.15 | 17.30 | 3.15 | -0.43 | 12.11 | 12.49 | -19.16 |
| 0.45 | 14.55 | 1.43 | -0.72 | 10.93 | 11.43 | -18.76 |
| 0.75 | 13.84 | 0.97 | -0.81 | 10.62 | 11.18 | -18.70 |
| 0.8 | 13.78 | 0.92 | -0.81 | 10.59 | 11.17 | -18.70 |

Offsets are in mV of inp - inn. The spread is set mostly by the input pair, whose kit mismatch
model gives about 7.5 mV of threshold sigma per device at this size. The part that moves with vcm
(up to 8.4 mV between 0.8 V and 0 V here) comes from the latch pfets, whose mismatch is divided by a
smaller preamplifier gain near ground. The same six samples at ss ran from -19.94 to 17.84 mV
at vcm = 0 and from -19.05 to 12.68 mV at 0.8 V.

## Open points

- Noise at ff is 0.35 to 0.38 mV, above the 0.25 mV that the architecture's Budgets section gives
  the fine decisions, though within the specification's 0.5 mV. By our estimate, reaching the
  budget there needs about twice the integrating capacitance, or about 0.15 pJ more a decision.
- Energy at tt is 0.34 to 0.40 pJ a decision, above the 0.3 pJ that fits the analog power budget. At
  ff and 85 C the lvt latch pfets leak while the decision is held, which adds about 0.2 pJ.
- The input capacitance at tt is about 3 fF per side while reset and 12 to 17 fF at the DC point
  with clkc high. It is part of the top-plate parasitic that the CDAC budgets at 2% of CT.
- The common-mode kickback reaches 20 mV at vcm = 0 and tt. It returns in the reset phase.
