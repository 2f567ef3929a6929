# Real-number model

The model runs the SAR logic exactly as it is synthesised (rtl/sar_logic.sv with the kit's
clock-gating cell) around a real-number description of the analog core
(model/sar_analog_model.sv). It is built with Verilator by `make model`, and the model bench
(model/bench.py) gives it parameters from block simulations at the corner and mismatch sample of
the run. Long records that the transistors cannot afford, such as calibration, the SNDR record
and the code-density record, are run here.

## Equations

Each top plate samples its own input. When smp falls, the range capacitor's bottom plate returns
from the input to vref, so the held plate voltage is

    Vheld = Vin + (vref - Vin) * Ce / CT + Vinj

where CT is the plate's total capacitance, Ce the range capacitor's coupling and Vinj the charge
injection of the switch. kT/C noise with a standard deviation of sqrt(kT/CT) is added to Vin at
the corner's temperature. Every driver input that the logic raises pulls one bottom plate from
vref to ground, and the plate falls by

    dV(k) = vref * Ck / CT

where Ck is capacitor k's coupling to the top plate. For the LSB capacitors Ck is their
capacitance seen through the bridge, so the bridge ratio and CPL enter here. The charge on the
plate's nonlinear capacitance (switch junctions, comparator gates) is conserved, so a plate that
sampled at Vs and has walked down to V carries an error of

    (Qnl(Vs) - Qnl(V)) / CT

which is how the switch's distortion reaches the held difference once the plates have reached
the last decisions' common mode near ground. The comparator decides on

    Vp - Vn - Vos(Vcm) + sigma(Vcm) * n

where Vcm is the mean of the two plates at that decision, Vos and sigma are interpolated from the
comparator's benches at 0, 0.05, 0.15, 0.45, 0.75 and 0.8 V, and n is a seeded Gaussian sample.

## Where the parameters come from

| parameter | bench | how |
|---|---|---|
| CT, per side | weights (extracted array) | AC current into each top plate at the hold operating point |
| Ck, per side | weights | each capacitor's measured step, Ck = dV(k) CT / vref |
| Ce | weights | from the hold gain, Ce = (1 - gain) CT |
| Vinj | weights | half the held offset on each side |
| Qnl(V) | topplate_charge | charge of the p plate against its voltage in hold, less its straight line, fitted by a sixth-order polynomial over 0 to 1.5 V and used for both plates |
| Vos(Vcm) | comparator_offset | offset searches at 0.15, 0.45, 0.75 and 0.8 V, each of which also gives 0 and 0.05 V |
| sigma(Vcm) | comparator_noise | the labelled .noise estimate with the latch and integrating kT/C terms, at each point |

Each run of the model bench simulates these decks itself with the run's header, so the same
mismatch sample that signoff draws for the run sets the array, the switch and the comparator.
Every block comes from the netlist that signoff passes to the run, where the bench's cell key
lists all five, so each drawn block arrives as its extraction, and the deck builder
(model/blocks.py) refuses a netlist that lacks one. The top level and the estimated wires between
the blocks are read from analog/, and a deck that joins two or more blocks without the wires is
refused. The block simulations of a run are independent, so
they run side by side, each ngspice on one thread in its own folder: one always, and up to six
while the machine has idle cores.

## Records

| record | length | input | use |
|---|---|---|---|
| score | 4096 | -1 dBFS, 2047 cycles (99.95 kHz at 200 kS/s) | SNDR, with the reset weights and with each set of fitted weights |
| calibration | 4096, 128 and 70 | the tester's sine (doc/tester_procedure.md), three phases | raw words for the solver |
| code density | 131072 | 40503 cycles, 30 mV beyond full scale | INL and DNL with the 4096-sample weights |

Raw words are the model's own decisions, which the logic bench checks against the sdo read-out.
Each set of weights is loaded through tm 10 as the tester loads it, and the score record is then
converted again. The SNDR of the same weights with every noise source off is printed beside the
result, as are the record lengths, the hits on both end codes, the noise used at each decision
and each decision's mean common mode.

The model takes commands one a line: `convert P N` converts one pair of input voltages, `load
BITS` shifts a 192-bit word in through tm 10, and `idle N` after a conversion holds cnv low so
that the next conversion starts exactly N clocks later. cnv is otherwise held high, as it is in
every calibration record, so the records run at 200 kS/s.

## Figures

| figure | meaning |
|---|---|
| sndr_db | SNDR of the score record with the 4096-sample weights |
| sndr_gap_128_db, sndr_gap_70_db | SNDR difference between the 4096-sample weights and the 128- or 70-sample weights, as a magnitude |
| inl_lsb, dnl_lsb | largest end-point INL and DNL from the code-density record |
| offset_lsb | the solver's offset term from the 4096-sample record, before any correction |
| sndr_noiseless_db | sndr_db with kT/C and comparator noise off |
| stress_sndr_4096_db, stress_sndr_128_db | SNDR of the stressed array with the weights fitted to its own 4096- or 128-sample record |
| stress_sndr_db | the lower of stress_sndr_4096_db and stress_sndr_128_db, held by the row stress_calibration |
| stress_sndr_reset_weights_db | SNDR of the stressed array with the reset weights |
| stress_parasitic_p_ff, stress_parasitic_n_ff, stress_unit_sigma_pct | capacitance added to each bridge node, and the mismatch of one unit |

The comparator's noise is a .noise estimate, not a periodic noise analysis, and the model takes
it as white and independent from one decision to the next.

## Stressed array

The drawn array comes so close to its reset weights that calibration changes its SNDR by 0.4 dB
at most (table below). Each run of the model bench therefore also converts a stressed copy of its
array, so that one row shows calibration recovering an error that the reset weights do not know.
The stress is applied to the parameters from the block simulations (model/stress.py), never to
the circuit:

- Each bridge node gets 20% of its LSB array (63 units) more capacitance to ground, 213 fF at tt,
  251 fF at ss and 180 fF at ff.
- Every capacitor, the bridge and the termination included, is off by a Gaussian draw with a sigma
  of 1% for one unit and 1%/sqrt(n) for n units. The p and n sides draw independently from a
  generator seeded by the run's seed and a fixed stream, so a sample has the same array at every
  corner.

The bridge network is read back from the measured couplings, with the unit taken from the MSB
array and a bridge of two units. An LSB capacitor reaches the top plate with the fraction
Cb / (Cb + Cpl) of its size, where Cpl is all that the bridge node holds besides the bridge, so the
added parasitic dCpl scales the five LSB couplings by

    (Cb + Cpl) / (Cb + Cpl + dCpl)

which is 0.831 to 0.833 at the three corners. The parasitic raises CT by the change of Cb in
series with Cpl, 0.16 to 0.21 fF. W5 to W1 fall to about 0.83 of their reset values, well inside
the solver's band of 0.55 to 1.30.

The stressed array converts the score record with the reset weights and the tester's sine in
4096- and 128-sample records, which the solver fits, and then the score record with each set of
fitted weights. It adds two model runs and no block simulation or code-density record, and a run
at tt took 230 CPU seconds against 223 without it. The row stress_calibration holds the lower
of the two calibrated figures to at least 58 dB.

| corner | sample | stress_sndr_4096_db | stress_sndr_128_db | stress_sndr_reset_weights_db | sndr_db | sndr_reset_weights_db |
|---|---|---|---|---|---|---|
| tt | 1 | 59.92 | 59.80 | 49.72 | 59.57 | 59.54 |
| tt | 2 | 59.84 | 59.67 | 49.62 | 59.57 | 59.51 |
| tt | 3 | 59.95 | 59.91 | 49.34 | 59.61 | 59.59 |
| ss | 1 | 60.07 | 60.00 | 49.52 | 59.85 | 59.46 |
| ss | 2 | 60.07 | 59.97 | 49.39 | 59.87 | 59.52 |
| ss | 3 | 60.01 | 59.95 | 49.19 | 59.72 | 59.81 |
| ff | 1 | 59.45 | 59.28 | 49.97 | 59.05 | 58.91 |
| ff | 2 | 59.27 | 59.25 | 49.91 | 59.12 | 58.91 |
| ff | 3 | 59.34 | 59.19 | 49.48 | 59.03 | 59.08 |

These are from `signoff sim` of the model bench at tt, ss and ff, mismatch samples 1 to 3, on
24 December 2026, and the clean-clone CI of eb32985 gave the same figures to the second decimal. The reset weights lose 9 to 11 dB on the stressed array, and calibration brings
it back above the unstressed array's own figure. The parasitic alone does that, because smaller
W5 to W1 leave finer steps below the output's LSB. Repeated on the block results of tt sample 1
with the 4096-sample weights, the stressed array scored 59.64 dB with no stress, 59.83 dB with the
parasitic alone and 60.15 dB with twice the parasitic and the mismatch, and with every noise
source off it scored 59.88 dB with no stress and 60.27 dB with the parasitic alone. The mismatch
alone took the reset weights to 56.6 dB and the parasitic alone to 50.4 dB.

## Agreement with the transistors

The agreement bench (model/agreement.py) runs the same block simulations at its corner, without the
noise benches, and calibrates the noiseless model on a 4096-sample record at the tester's
frequency. At tt the load word then goes into the whole converter on transistors through tm 10
(benches/agreement.sp, the converter testbench with sdi and tm1 driven), and the eight levels of
the converter testbench are converted from conversion 10, the first after the commit. The load
takes about half of that transient, so it is shown at tt alone. At ss and ff the bench writes a
weight package with the calibrated weights as reset weights, compiles the co-simulated logic with
it into the run folder, and runs the converter testbench itself, which converts the levels from
conversion 1. The product's RTL is the same in both cases. The model converts the same levels with
the same word and no noise, because the transient on transistors has none. max_diff_lsb is the
largest code difference over the eight levels.
