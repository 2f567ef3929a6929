# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept.

## Logic and co-simulation

**The co-simulation hung at the first clock edge after reset.** ngspice's Icarus shim builds its
bit mask as `1 << (bits - 1)` in 32-bit arithmetic, so on a port wider than 32 bits it loops for
ever once a bit above the mask changes. Our single 36-bit output vector did that as soon as the
logic left reset. The wrapper now has one 24-bit control vector and one 12-bit data vector, in the
same bit order, so the netlist did not change.

**The first conversion after reset came out with dv high.** The publish that happens on leaving
reset used up the one-shot flag, so the first real conversion was flagged valid. A two-count
warm-up keeps dv low for that publish and for the first conversion.

**Rounding could wrap a saturated accumulator.** The half-LSB added before the shift was summed in
the accumulator's own 20-bit width, so a sum saturated at its top would have turned negative and
read 0 instead of 1023. The reset weights cannot reach saturation, but loaded weights can. The
rounded value now has one more bit.

## Comparator

**.noise at the plain clkc-high operating point read several mV.** The only DC solution there is
the metastable latch with the input pair in triode. The noise bench holds the integrating nodes at
mid-window and the latch nodes at ground through inductors, in the bench only.

**1e6 H hold inductors stopped the transient with "timestep too small".** 1 H leaves the pair's
input-referred noise unchanged and runs.

**0.5 mV decisions came out wrong at tt.** With a 0.5 ns step ceiling, and even with 20 ps steps at
the default reltol, a 0.05 mV input resolved the wrong way. The decision bench runs at reltol 1e-5
with a 0.2 ns ceiling, where 0.05 mV resolves correctly.

**Standard-Vt latch pfets let the latch's own mismatch decide at vcm 0.** The tail sits only about
0.65 V above the inputs there, so the integrating nodes reached the tail before the latch took
over. Four of six mismatch samples hit the end of the offset search. lvt latch pfets at W = 2 um
bound the offset and cut its drift with vcm to at most 8.4 mV.

**The input pair's shared diffusion was the drain.** That put junction area on the tail and cost
energy. The shared diffusion is now the source.

**The noise bench's source impedance raised the referred noise above 100 MHz.** About 460 ohm in
front of 0.6 pF did it. The bench now uses about 130 ohm.

## Sampling switch

**The boost capacitor's bottom plate pulled charge out of the input at the hold edge.** It was tied
to the input through an nfet on the boosted gate, so the gate discharge drew about 300 fC while the
top plate was still being sampled (62.9 dB SFDR, third harmonic, at tt and 85 C). A transmission
gate on smp and smp_b now lets the plate float from the start of hold.

**The top-switch drive lifted the floating bottom plate at the hold edge.** Through an nfet on the
boosted gate it took the gate to 2.27 V with the input at 0.08 V, a Vgs of 2.19 V at ff and 1.89 V.
A transmission gate on the clock phases fixed it, and the largest Vgs is now 1.81 V.

**The gate discharge fired while the switch was still on.** Keyed directly on smp_b, it dragged the
floating bottom plate to -0.52 V whenever smp_b rose before smp fell. The discharge and the bottom
reset now run from a slower local inverter of smp, a few hundred ps later.

**The range driver's gate opened on the same edge as the sampling switch.** Its channel charge was
sampled through Ce, which gave 74.7 dB at ff. sar_range_driver now makes late copies of smp and
smp_b inside the cell.

## Split array and drivers

**A 1.95 um unit left too little range.** The switch and comparator loads made the fixed top-plate
parasitic 3.4% of CT, and the reset weights summed to 510.7, below the 512 needed for full scale,
so the generator refused them. A 2.65 um unit (15.7 fF, CT 1.04 pF) brings the parasitic to 1.96%.

**Benches sampled with an uncharged boost capacitor.** Starting in sample mode at t = 0, the top
plate reached only 1.12 V of a 1.5 V input and later fell to -0.34 V. Every bench now holds for the
first clock before sampling, as the logic does after reset.

**A standard-Vt input gate in the range driver distorted at ss and -20 C.** Both halves of the
transmission gate are nearly off at mid-range, which gave -70 dBc at 1 um and -75.9 dBc at 4 um.
Low-Vt devices at 2 um give -85 dBc.

**The range driver moved Ce's charge before the sampling switch opened.** Switched directly on smp,
it set the hold gain to 0.9715 instead of 0.9698. The late copies of smp and smp_b fixed it.

**The first late-copy inverters overshot.** Long-channel inverters coupled the late nodes to 2.2 V
and -0.66 V through their own gate-drain capacitance. Minimum-length switching devices with a long
series device charging 30 fF fixed it.

**Default tolerances were not accurate enough for held charge.** At reltol 1e-3 the hold-linearity
decks were off by up to 0.7 mV and their gain by 0.25%. Decks that read held charge set reltol 1e-5
with tight charge tolerances.

**Hold leakage read as settling error at ff.** It showed as 0.08 mV. The settling bench now
extrapolates the droop line back to the 125 ns point.

**The fixed top-plate share missed 2% at tt and ff.** The weights testbench measured 20.9 fF of
top-plate capacitance that does not scale with the MIM, 2.01% of CT at tt and 2.29% at ff, where cap
low shrinks CT by 17% and the fixed part hardly moves. The 8 um switch and its dummy were the largest
part (about 12 fF). At 5 um they put about 8.7 fF on the plate, the on-resistance stays under 400 ohm at
ss, 1.71 V and 85 C, and switch_sfdr went from 97.0 dB to 105.2 dB on the schematic. With the extracted
array the share is 1.51% at worst (ff).

## Layout

**Ports bp2, bn2 and vdum were shorted at the first LVS.** The met2 plates under the units reached into
the gaps toward the dummies and overlapped at diagonal corners. The extensions now stop 0.55 um short of
the corners.

**met2.3b failed between the met2 plates.** Plates wider than 3 um need 0.28 um of spacing, and the
slits between them were 0.2 um. They are now 0.3 um.

**The extracted subcircuit had a floating substrate node.** With no tap, Magic left an internal
untied_substrate node. A substrate tap on the vss bus ties it to vss.

**The bridge node first extracted at 15.1 fF to ground.** The mid bus and its track ran next to vss.
Moving them apart, giving the bridge units pads instead of plates and bringing the exits in to columns 2
and 8 brought it to 8.8 fF.

**Integer division in the comparator script shorted latp and latn to vss.** In Tcl, `$w/2` with
w = 1 is 0, so strips were drawn through the gate. Every half-width now divides by 2.0.

**Devices generated with gate contacts on one side sit off their cell's origin.** The generator
centres the device together with its contacts, so the diffusion lies 0.155 um (nfet) or 0.18 um
(pfet) off. Each cell is placed with that offset.

**The first drawn comparator had a 2.5 mV systematic offset at vcm 0 and three wrong decisions at ss
and vcm 0.8 V.** clkb coupled 0.2 fF more to latp than to latn, and the tail and clkb wiring sat off
the axis. Mirror-ordered channels with vdd shields, the tail turned onto the axis, a symmetric pair
of clkb risers and the ABBA drain orientation brought the offset to 0.02 mV.

**The drawn comparator's slow-corner decision took 25.3 to 25.6 ns.** The drawn wiring puts about
14 fF on each integrating node and 11 fF on each latch node against 1 fF estimates. Moving the
integrating capacitors over the latch pfets and shortening the tracks gave 24.9 ns, and cutting the
capacitors from 31 to 20 fF gave 23.4 ns. The noise row holds on the extraction (0.428 mV at ff and
vcm 0), which the wiring keeps low, while the schematic alone now reads 0.505 mV there.

**One ff mismatch draw of the drawn comparator moved its offset 1.54 mV between vcm 0 and 0.05 V.**
The latch pfets' threshold mismatch drives it. Widening them from 16 to 20 um brought the worst of
the nine draws to 0.76 mV, for about 0.9 ns more decision time.

**The switch's first routing put 6.1 fF on the top plate, unbalanced between vin and vinx.** The
pair's drains ran down the met3 channel beside the source stubs. Drains on a bar above the row, li
strips on the main pair and 0.8 um between the main switch and the dummy brought it to 1.72 fF,
0.34 fF to each input.

**The first extracted switch gave 94.2 dB of SFDR against 103.1 dB on the schematic.** Long channel
wiring on drive (10.6 fF), cascode (11.2 fF) and hold (6.3 fF), which time the hold edge, and 4.1 fF
between the smp and smp_b tracks caused it. Neither the gate and boost-capacitor loads nor the
couplings to the input did. Those nodes moved to short bars, smp and smp_b were kept 1.8 um apart
with the supplies between, and the bridge-node reset moved to the end of the row (99.9 dB).

**The switch's top-plate landing broke capm.2b and capm.11.** Magic took a painted met3 tab on the
boost capacitor's bottom plate as unrelated met3. The landing moved 1.5 um out, and the bottom plate
is contacted by via2 under its margin.

**The drivers' unused gate contacts broke m1.6.** Each generated device's second gate contact was a
met1 island under the minimum area. They are turned off in the generator (topc 0, botc 0).

**Turning those contacts off moved the devices inside their generated cells.** Wires drawn on the old
offsets broke li.3 and m1.2, and the DAC driver's well came apart from vref in LVS. Every pad
position is now taken from a table measured on the generated GDS.

**via1 on the drivers' widened drain pads failed via.5a.** The met1 landing is now 0.32 um tall.

**The range driver's two MIM loads broke capm.2b, capm.11 and m3.3d.** Their separate bottom plates
sat 0.5 um apart with met3 tracks 0.36 um away. The plates are one met3 sheet tied to vss, moved 1 um
further from the tracks.

**A second identical magic::gencell call returned no cell name.** Each device kind is generated once
and placed again with getcell.

## Converter testbench

**The converter's end levels read 0.5 LSB worse once vref came through the package.** The on-chip
reference rings by about 2 mV for 2 ns exactly at the sampling edge, as Ce returns to it, and the
ideal code was taken from the on-chip vref at that edge. It is now taken from the bench's source.

## Model

**The first model bench read 30.9 dB with the reset weights.** Its records were realigned as if the
testbench answered each conversion one command late, so the last sample of every record was a copy and
the coherent sine leaked into every bin. The testbench answers each command with its own conversion,
and the records are now taken as they come (59.6 dB at tt).

**Every code read 512 in Verilator once the weights moved into a bank.** Verilator starts every flop
at 0 and has no edge at time 0, so with rst_n low from the start the synchronised reset never fell and
the bank was never loaded with the reset weights. Icarus, whose flops start unknown, did not show it.
The model testbench now clocks the synchroniser high first and then asserts reset. The silicon is not
affected, since its asynchronous resets act on the level.

## Logic and flow

**The clock tree drew 14.7 uW for 63 flops.** The tree builder picked clkbuf_16 by default. With
clkbuf_2 and clkbuf_4 only, the clock network drew 8.4 uW.

**Insertion-delay balancing added 21 buffers that toggle at full rate.** They matched the gated banks,
which are quiet in mode 00, and brought the logic to 44.3 uW. Building the tree with
`-no_insertion_delay` took it to 39.2 uW.

**A VCD dumped at depth 1 annotated 43 of 1816 pins.** The rest would have taken default activity.
The activity testbench dumps at depth 2, which annotates all but one antenna diode pin.

**Gate-level codes read at the rise of dv came one conversion late.** Zero-delay flops update in no
set order, so the testbench now reads dout 1 ns after dv rises.

## Testbench steps

**The analog power read 5.36 uW instead of 4.17 uW with a 2 ns step.** The converter testbenches
were allowed a 2 ns step, which left their codes unchanged at tt and saved about a third of their time.
The power testbench integrates the supply currents from the saved points, and at 2 ns the switching
spikes were thinned out, so it stays at 0.5 ns.

**A noise search that stopped each step once the latch had regenerated failed on the drawn
comparator.** ngspice's `stop when` ended each of the search's transients at 90% of the supply,
which gave the same offsets on the schematic and saved about a fifth of the noise testbench's time.
On the extraction at ss and vcm 0.8 V, where some steps near the offset never regenerate within
50 ns, a later step came back with a single time point and the run stopped on "indexing a scalar".
The search runs every step to 50 ns again and reads outp.

**Gear integration moved the power testbench's split between supply and reference.** Tried to save
time, it read 3.61 uW from vdd and 1.36 uW from vref against 4.02 and 0.80 uW with the trapezoidal
rule (tt, schematic comparator and switches), 0.15 uW more in all. The power testbench stays on the
trapezoidal rule, while the converter testbench, whose codes did not move, uses Gear.

## CI

**The planted schematic faults stopped reaching any simulation once every block was drawn.**
comparator_swapped_inputs patched the comparator's schematic and switch_drain_area the switch's,
but every testbench now simulates their extractions. The circuit faults moved to the parts that stay
schematic: the comparator's inputs swapped at the top level (caught by levels_tt) and the top-plate
wire estimates typed as 20 fF (caught by model_inl, 10.7 LSB at tt). A 20 fF typo on one plate alone
was tried first and left INL at 0.39 LSB, because a difference between the plates is a gain and an
offset that calibration removes, and a 2 pF typo made the solver refuse the record.

**CI took 166 CPU minutes and 29.9 minutes with all five blocks drawn.** A clean clone of c339078
spent 51 CPU minutes in the twelve model runs, 40 of them in the comparator noise searches, whose
extracted comparator runs slower than the schematic. The search's transients now step by up to
1 ns, the offset searches and the settling testbench likewise, and the block sign-offs run at a
lower priority than the build and the converter's sign-off. A clean clone of 673bbd3 then took 27.0
minutes and 138.9 CPU minutes, and one of 4b7c99f 25.9 minutes and 133.3 CPU minutes, with the same
figures.

**`make -j 3 all` broke the flow.** The jobserver reached the flow's own make through MAKEFLAGS, and
its floorplan step stopped with "No rule to make target 2_1_floorplan.sdc". scripts/flow.sh now
clears MAKEFLAGS before it calls the flow, so the flow's steps run in order under `make -j 4 all`.

**CI took 36.9 minutes against 30.** A clean-clone run of eafaa1e on 8 cores spent 5.0 minutes
building and testing in series, 22.4 in the spec check and 9.6 in the planted faults. The spec
check waited on the agreement bench (11.4 to 13.0 minutes a corner, started at 9.3 minutes behind
the twelve model runs), and the faults on the model bench at two cores a fault, whose three runs
went in two waves of about 5 minutes; inside each model run the six noise searches took 3.4 of
its 4.8 minutes one after the other. Fixes: the block simulations of a model or agreement run go
side by side, up to six at a time while the machine has idle cores (the same figures at tt and its
three draws). Six at a time whatever the load made CI 26.8 minutes (clean clone of cea197a): the
faults took 3.0 minutes, but the first eight model runs, 48 simulations on 8 cores, ran slower and
the agreement bench started at 10.6 minutes instead of 9.3. The agreement bench converts its
levels from conversion 10, the first after the commit, and integrates with Gear (92.5 us instead
of 97.5 us of transient, the same codes at tt, 8.6 to 9.4 minutes a corner); the build, the flow
and the tests run under `make -j 4` (3.6 minutes). With an extra block simulation started only
while a core is idle, a clean clone of e1fc8f5 took 26.0 minutes: 4.3 to build and test, 18.9 for
the spec check (the agreement bench from 9.7 to 18.9 minutes) and 2.7 for the faults. A clean
clone of 503025d, with only documents changed, took 28.5 minutes: the same work took 187 CPU
minutes against 169, and the agreement bench started at 11.1 minutes. A clean clone of 9ba3783
took 29.3 minutes (184 CPU minutes; spec 22.2, faults 2.7), with the agreement bench at 10.5 to
11.7 minutes a corner.

## Power against rate

**The power testbench read 5.53 uW of analog power where its record holds 3.77 uW.** The average
was taken on a fixed grid of 20001 points, 2 ns apart over the eight conversions, which steps over
the current spikes of the drivers and the comparator, so the figure depended on where the grid
fell. Integrated over the simulator's own time points, the record of the last CI run at tt gives
2.80 uW from vdd and 0.97 uW from vref, against 4.51 and 1.02 uW on the grid. The average is now
taken over the saved points themselves. The earlier comparisons of step and integration method
(Testbench steps, above) were read through the same grid. Averaged exactly, a 2 ns step limit
reads 3.778 uW against 3.781 uW at 0.5 ns (tt, same deck), with 40% fewer time points. The
testbench keeps its 0.5 ns step.

**The bridge node reached 1.607 V at ff when the converter entered idle.** At the boundary the
drivers return every bottom plate to vref. In free-running operation smp rises on the same edge,
and the node's excursion of the next few nanoseconds (about 1.57 V at tt) falls outside the hold
phase that the converter testbench judges. Entering idle, smp stays low, and the same excursion
lies inside hold: 1.560 V at tt, 1.540 V at ss and 1.607 V at ff against the 1.6 V of the
bridge_node_high row, after which the node settles at 1.50 V for the whole gap. The excursion is a
kick through the LSB array: the plates rising together lift the floating node, and a plate held
at vref by its small driver follows it (one reached 2.23 V at ff) until the driver pulls it back.
The logic now keeps the driver inputs through idle and clears them at the edge that starts
sampling, where the reset switch holds the bridge node, as in free-running operation.

## Gated logic

**Gating alone left the logic at 36.8 uW at 200 kS/s against 15 uW.** With every register behind
a gate as first written, report_power gave 9.4 uW sequential, 18.5 uW combinational and 8.9 uW
clock. The binary bit index and the step counter drove the 192 inputs of the weight multiplexer
through four buf_12, 4.3 uW on their own, and the tree builder again used clkbuf_4 and added dummy
loads. One-hot decision selects, the rounding half LSB folded into the start value, one
add-or-subtract adder, and a tree of clkbuf_1 and clkbuf_2 without dummy loads gave 27.3 uW.

**The raw and driver flops were clocked in all thirteen steps of the SAR gate.** Each takes one
decision a conversion. Split into three groups of four decisions, each clocked in its own steps
and at the boundary, and with the comparator, decision, dout and sdo gates below the sequence gate,
the sequential part fell from 9.2 to 7.0 uW and idle from 3.8 to 3.1 uW.

**A hold placed ahead of the read-out multiplexer was moved behind it by synthesis.** The
multiplexer's select then followed the step counter in every mode. The held index is now kept as
a net.

**The tree builder put three buffers on every gated clock, even on a net of ten flops.** Building
trees only on the free clock and the staging, bank and count clocks took the clock part from 7.0
to 5.6 uW and the logic to 24.8 uW.

**The accumulator drew more than the rest of the logic.** Its 21 flops were clocked thirteen
times a conversion, and its adder switched twice a step, once for the new weight at the edge and
once for the comparator's decision 25 ns after the rise. Computing the code combinationally from
the raw register and the bank took the logic from 24.8 to 14.3 uW (combinational 12.2 to 5.2,
sequential 7.0 to 4.3), but it drops the weight multiplexer and the accumulator that the
specification names, so it was taken out again. The accumulator now adds each decision in the step
after it, from the raw register, so its adder's inputs move once a step, at the clock edge. On the
same flow settings the accumulator as first gated gave 27.2 uW and the one-step-late accumulator
23.5 uW (sequential 6.8, combinational 11.9, clock 4.8). The logic as committed, with the drivers
held through idle, routed at 26.8 uW (combinational 15.1), so placement alone moves the figure by
some 3 uW. The 15 uW target stays missed after these three attempts, and the figures are in the
pending list.

**The free clock ran across the die to the staging and bank gates.** They sit among their 192
flops each, and in idle the free clock's two leaf nets carried 30 fF of wire each. With the
staging, count and bank gates below one load gate and clkbuf_1 at the roots, idle fell from 3.3
to 2.1 uW and 200 kS/s from 14.3 to 12.9 uW.

**A clock buffer written into the RTL at the root of the free clock disappeared in the flow.**
The flow's buffer removal before global placement took it out and left the clk port to drive the
free clock, whose switching the power report then leaves out, so idle read 1.35 uW. The tree
builder keeps the free clock's tree.
