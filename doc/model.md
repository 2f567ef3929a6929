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

## Figures

| figure | meaning |
|---|---|
| sndr_db | SNDR of the score record with the 4096-sample weights |
| sndr_gap_128_db, sndr_gap_70_db | SNDR difference between the 4096-sample weights and the 128- or 70-sample weights, as a magnitude |
| inl_lsb, dnl_lsb | largest end-point INL and DNL from the code-density record |
| offset_lsb | the solver's offset term from the 4096-sample record, before any correction |
| sndr_noiseless_db | sndr_db with kT/C and comparator noise off |

The comparator's noise is a .noise estimate, not a periodic noise analysis, and the model takes
it as white and independent from one decision to the next.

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
