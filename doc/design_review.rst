Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan. Each finding below was worked through for the plan as it then stood, and the plan was
fixed. No limit was eased. A later round on the plan added R2-1 to R2-3, a review of the
first landed circuit added R3-1 to R3-6, a review of the landed specification added R4-1 to R4-6,
and a review of the plan to draw the whole core and to scale power with the rate added R5-1 to
R5-5. The last column names the bench, test or row that covers the finding, or the part that will
bring it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The bridge node touches only capacitors, so a deck with the array has no operating
       point. A reset to the top plate or to ground lets it swing to -0.7 V or -1.48 V in hold.
     - breaks the converter
     - The node is a port (mid_p, mid_n), reset to vref by a pfet in sar_bootstrap while smp is
       high. It stays between about 0.02 V and 1.5 V at any code.
     - Every bench with the array runs without a shunt resistor. The converter bench prints
       mid_min_v and mid_max_v, held by the rows bridge_node_low and bridge_node_high.
   * - DR-2
     - The common mode falls to about 0.02 V by the last decision, so nine decisions lie below
       0.15 V. A comparator measured only at 0.75 V can miss SNDR with every row passing.
     - fails a row unseen
     - The comparator rows run at vcm 0, 0.05, 0.15, 0.45, 0.75 and 0.8 V, and the model takes
       noise and offset at each decision's own common mode.
     - comparator and comparator_noise benches over that list. Each run of the model bench
       simulates the comparator's offset and noise at those points and interpolates them at each
       decision's mean common mode, and prints both per decision (noise_d11_mv to noise_d0_mv).
   * - DR-3
     - With plain top-plate sampling the range is about ±1.45 V, so the top 30 codes never occur.
     - fails the specification
     - Range extension: C6 samples the input on its bottom plate through sar_range_driver and
       returns to vref when sampling ends.
     - The converter bench converts ±1.47 V (±0.98 FS). The model's code-density record runs a
       sine 30 mV beyond full scale and prints the hits on both end codes.
   * - DR-4
     - The raw step is 0.47 LSB, so quantisation of the 10-bit output is 0.935 mV rms and the
       first budget missed its own 59.5 dB.
     - degrades margin
     - Budget re-booked with 0.36 mV for every other term combined.
     - The model bench prints sndr_noiseless_db beside sndr_db (59.89 and 59.53 dB at tt).
   * - DR-5
     - Two 192-bit weight banks clocked at full rate cost about 70 uW, over the 60 uW row.
     - fails a row by its measurement
     - Both banks are clock-gated with kit gating cells, and logic power comes from
       report_power on the routed design with activity from a mode-00 run.
     - Both 192-bit registers and the load count sit behind kit gating cells, and 78 of 470 flops
       see the clock in mode 00 (the raw read-out register accounts for most of the step from
       60). tests/rtl/tb_sar_logic.sv checks that the gated clocks stay still in mode 00. The
       power bench prints logic_uw (39.2 uW), annotated_pct (99.98%) and analog_uw, and the row
       power holds the total.
   * - DR-6
     - A weight load takes 192 clocks, and leaving the load mode early would commit garbage.
     - fails the logic bench or the agreement row
     - A 192-bit staging register is committed only after exactly 192 bits, at a conversion
       boundary.
     - The logic bench runs loads of 191, 192 and 193 bits, a reset in the middle of a load and
       between a load and its boundary, and checks every conversion during a load against the old
       bank (row logic_bench). The planted fault logic_commit_early commits after 191 bits and
       the logic bench catches it.
   * - DR-7
     - A record read LSB first passes every refusal, and oversized weights wrap the
       accumulator so dout reads 0 instead of 1023.
     - breaks the converter after calibration
     - The solver checks weights before packing, and the accumulator saturates.
     - The accumulator saturates (20-bit signed) and rounding is one bit wider. tests/test_solver.py
       refuses a reversed bit order, swapped columns, a level beyond the band, a negative weight and
       a weight beyond 16 bits. The logic bench loads all-0xFFFF weights and reads 1023 for an
       all-ones word and 0 for an all-zeros word.
   * - DR-8
     - The reset weights come from a tt run, and a stale package fails the levels rows at the
       other corners.
     - fails a row
     - The reset weights are a generated package, rebuilt in CI and compared with the
       committed copy. The non-scaling top-plate parasitic is budgeted at 2% of CT.
     - [[rebuilt]] on rtl/sar_weights_pkg.sv, and the levels row at ss and ff.
   * - DR-9
     - The off switch holds up to 1.4 V from D5 on and leaks and couples into the held charge.
     - degrades margin
     - Port vinx drives a dummy sized like the main switch.
     - The switch bench reads the held value at the last decision's instant with the input
       still moving.
   * - DR-10
     - Reset into track leaves the boost capacitor uncharged, and a failed operating point
       leaves the SR latch metastable.
     - breaks the first conversions
     - The logic resets into hold, and the first conversion after reset keeps dv low.
     - The converter bench starts from power-up with rst_n low and prints first_dv, held by the
       row first_conversion_flagged. tests/rtl/tb_sar_logic.sv checks the same in RTL.
   * - DR-11
     - INL from the 4096-sample record has about 2.9 hits per code and never sees the end codes.
     - degrades margin
     - INL has its own code-density record of at least 2^17 samples, slightly beyond full scale.
     - The model bench converts 131072 samples of a sine 30 mV beyond full scale and prints
       density_length, the hits on codes 0 and 1023 and the lowest and highest code beside inl_lsb.
       A code that never occurs counts as a code of zero width, end codes too.
   * - R2-1
     - Charge on the nonlinear top-plate capacitance (comparator gates, switch junctions) differs
       between sampling and the last decision, where both plates sit near ground. The error is a
       nonlinear function of the input that weights cannot remove, and no bench saw it.
     - fails a row unseen (as stated); measured here as within budget
     - benches/topplate_charge.sp sweeps one top plate from 0 to 1.5 V in hold with the switch and
       comparator attached, and measure/topplate.py turns the nonlinear part of its charge into
       the error at -1 dBFS with both plates ending at 0.02 V. With the 5 um switch on the extracted
       array it is 0.031 mV rms at worst (ff, 85 C), against the 0.18 mV distortion budget. The stated case
       assumed 4 fF vanishing above 1.1 V, which this switch and comparator do not show.
     - Row topplate_distortion on the topplate_charge bench, every corner at -20 and 85 C. The
       model takes the same charge curve as a polynomial and applies it at every decision, with
       each plate where the known DAC steps have put it, so the error reaches SNDR and INL as the
       plates walk to the last decision's common mode.
   * - R2-2
     - D4 is nearly always the complement of D5, so a 128-sample record can leave the fit
       singular and the solver refuses a good chip as ill-conditioned.
     - fails production test
     - Add W5 = 2 W4 as a weighted equation (both capacitors are in the LSB array) and check
       conditioning afterwards. Test 128-sample fits over several mismatch draws and phases.
     - tests/test_solver.py: an exact complement of D4 and D5 in every word calibrates with a
       condition below 100, the prior moves a fit that does not need it by under 0.03 LSB, and
       128- and 70-sample fits over four seeds, three phases and three arrays stay within 1 dB of
       the 4096-sample fit. Rows model_short_record and model_short_record_70.
   * - R2-3
     - W6 and W5 are nominally almost equal, so the order check before packing rejects good
       chips whose single-unit C5 is low and whose bridge is high.
     - fails production test
     - No order check between W6 and W5; each keeps its own band. A solver test with W5 just
       above W6 must be accepted.
     - tests/test_solver.py accepts W5 just above W6 and never compares the two. The drawn array's
       W5 (8.23) is above its W6 (8.08).
   * - R3-1
     - sky130_fd_pr__cap_mim_m3_1's first terminal is the capm top plate, but sar_cdac put it on
       the drivers and the met3 plate on the sampling node and the bridge node. Drawn as the
       schematic said, every met3 plate (about 0.65 fF a unit) would have landed on the top plate,
       about 8% of CT against the 2% that the range allows. Drawn the right way, LVS would fail.
     - fails the specification once drawn
     - c0 is on top_p and top_n for the MSB units and the bridge, and on mid_p and mid_n for the LSB
       units and the terminating unit. The met3 plates are on the bottom-plate nets, and the bridge's
       on mid. The boost capacitor has capm on the gate side. The reset weights were rebuilt, and
       since the array is drawn its wire-load estimates have given way to the extraction.
     - lvs of the drawn array in signoff/sar_cdac.toml, with the planted fault
       cdac_centroid_slip. Row topplate_share (at most 2% of CT) at every corner over three
       mismatch samples, on the extracted array.
   * - R3-2
     - The comparator noise estimate stopped at the integrating nodes. The pre-gain at vcm 0 was
       only about 2.7 at tt and 1.6 at ff, so the latch's own kT/C added about 0.37 mV at tt and
       0.7 mV at ff, and the row could read met while the converter missed it.
     - fails a row unseen
     - The estimate adds the kT/C of the latch and integrating nodes, each referred to the input by a
       factor that the bench measures at its own vcm with a known charge pulse. With the earlier
       sizes the total was 0.79 mV at ff and vcm 0. Half the tail current, 16 um lvt latch pfets and
       30 fF integrating capacitors bring it to 0.47 mV there, inside the 0.5 mV row. The 0.25 mV
       budget of the fine decisions is met at ss and missed at tt (0.28 mV) and ff (0.47 mV).
     - Row comparator_noise at every corner and vcm 0 to 0.8 V, printing noise_pair_mv,
       noise_latch_mv, noise_integrating_mv and their factors. The model bench runs the same deck
       at each common-mode point of its own run and uses the total at each decision's common mode
       (0.27 mV at D0 at tt).
   * - R3-3
     - The weights summed to 517.9 LSB at tt and about 515.5 at ff, and every fF of non-scaling
       top-plate capacitance costs about 0.6 LSB at ff. No row saw the sum outside tt, and a drawn
       trunk, shields or met4 plates could have taken it below 512.
     - fails the specification once drawn
     - The top-plate met4 stays inside the met3 plates and the trunk is short, so the extracted top
       plate has 2.87 fF to ground a side. The sampling switch and its dummy went from 8 um to 5 um,
       which took about 4 fF off each top plate.
     - Rows weight_sum (at least 512.5 LSB) and topplate_share (at most 2%) on the weights bench
       at every corner over three mismatch samples, on the extracted array.
   * - R3-4
     - clkc was clk AND an enable that changes one clock-to-output after the falling edge. If the
       gate's clock input lags the flops' clock, clkc gives a runt pulse at 6.5 T, as smp falls,
       and the comparator's kickback is sampled. Zero-delay co-simulation cannot show it.
     - breaks conversions after layout
     - clkc comes from an instance of the kit's sky130_fd_sc_hd__dlclkp_1 in sar_logic, whose
       latch holds the enable while clk is high. The co-simulation and the RTL testbench run the
       kit's own Verilog model of the cell.
     - The converter bench at every corner and tests/rtl/tb_sar_logic.sv run through the cell.
       The logic_flow bench prints the setup and hold slack of all four gating cells of the routed
       logic at the slow and fast Liberty with a 5% derate, inside rows logic_setup and logic_hold.
   * - R3-5
     - Reset release was not synchronised, so a release near the falling edge could split the
       step counter from the warm-up count and publish a valid-looking first conversion. The
       converter bench released reset at 2.06 us, inside a high phase, while its comment said a
       low phase.
     - breaks the first conversions
     - Reset is asserted at once and released through two flops on the falling edge. The
       converter and power benches release it 60 ns into a high phase at 1.56 us, as their
       comments now say, so the first step stays at 2.125 us.
     - tests/rtl/tb_sar_logic.sv asserts reset inside a conversion and releases it 3, 0.5 and 0 ns
       around a falling edge, 3 and 0.5 ns around a rising edge and 60 ns into a high phase, and
       checks dv on the first two publishes and the codes after them each time. The row
       first_conversion_flagged holds it on transistors. The logic bench releases reset at -3,
       -0.5, 0, 0.5 and 3 ns around both edges and checks dv and the codes each time (row
       logic_bench).
   * - R3-6
     - Every block bench used an ideal vref, and the converter's had a 1 nF board capacitor and no
       package, so no bench showed vref settling within the 125 ns low phase after the C10 step.
     - degrades margin
     - The converter and power benches feed vref from the board capacitor through a bond wire
       (0.2 ohm, 1 nH) and 1 pF of pad. The converter bench prints the reference error at each
       decision instant. It stays below 0.1 LSB, so no on-chip decoupling was added.
     - Row reference_droop (converter.vref_droop_lsb, at most 0.1 LSB) at every corner.
   * - R4-1
     - A command bench took one cell, so the model and agreement benches read the comparator,
       switches and drivers from analog/ while the deck benches simulated their extractions once
       drawn.
     - hides a drawn block from the model
     - The model and agreement benches list all five blocks in their cell key, and signoff writes
       each into the run's netlist, extracted where it is drawn. model/blocks.py builds every deck
       from that netlist alone and refuses a netlist that lacks a block.
     - tests/test_model_bench.py refuses a netlist without each of the five blocks in turn. The
       model bench's run folders hold cells.spice with every block extracted.
   * - R4-2
     - A pending row said that signoff labels every deck bench "schematic". signoff labels a run
       "schematic" while any of its cells is one and names those cells in its notes, so the row
       was not a fault of the command.
     - a pending row that is not true
     - The row was removed. The datasheet keeps its own "from" column, read from the cells that each
       bench run held.
     - The pending list, which CI prints, and the datasheet's "from" column (extracted core once
       every block is drawn).
   * - R4-3
     - The reset weights score within 0.15 dB of the calibrated weights at every corner and draw,
       so no row shows calibration recovering an error that the reset weights do not know.
     - leaves the technique unshown
     - Each run of the model bench also converts a stressed copy of its array: 20% of the LSB
       array more capacitance to ground on each bridge node and a unit mismatch of 1% (1%/sqrt(n)
       for n units), drawn with fixed seeds and applied to the couplings and CT that the block
       simulations give, never to the circuit. In the clean-clone CI of eb32985 the reset weights
       score 49.2 to 50.1 dB on it, and the weights fitted to its own 4096- and 128-sample records
       59.19 to 60.00 dB.
     - Row stress_calibration (the lower of the two calibrated figures, at least 58 dB at tt, ss
       and ff over three draws), with stress_sndr_reset_weights_db printed beside it. Real-number
       model, section Stressed array.
   * - R4-4
     - The noiseless SNDR is 59.84 to 59.96 dB, so the stretch row at tt holds by a few hundredths
       of a dB and comparator noise at the fine decisions sets the margin.
     - caps margin
     - None within twelve raw bits. The ceiling is the architecture's.
     - The model bench prints sndr_noiseless_db beside sndr_db.
   * - R4-5
     - The routed logic draws about 39 uW of the 43 uW total, whatever the conversion rate.
     - caps margin
     - Every register outside six capture flops sees the clock through the kit's gating cell in
       the steps where it changes, the accumulator adds each decision in the step after it from
       the raw register, and cnv lets the converter idle between conversions (SAR logic).
     - The power testbench prints the routed logic's power from the VCD of the routed netlist with
       its sequential, combinational and clock parts, against the 15 uW target, which is still
       missed and stands in the pending list as logic_power_target.
   * - R4-6
     - CI took about 177 CPU minutes, near the 120-minute limit on a two-core machine, and each drawn
       block adds DRC, LVS, extraction and its own bench. The agreement bench spent half of each
       corner's transient shifting the weights in.
     - CI can run out of time
     - The weights go in through the test mode at tt alone. At ss and ff the agreement bench builds
       the co-simulated logic for its run with the calibrated weights as reset weights, from a
       package that it writes, and runs the converter testbench. The noise search stops once the
       latch has regenerated, and the switch, weights, converter and noise-window transients take
       a longer step or Gear integration where their figures did not move.
     - .ci/run prints its own user and system time at its end.
   * - R5-1
     - Gating every register but the synchroniser, the cnv flop and the counter in idle leaves dv
       high for thousands of clocks and stops a weight load made in idle.
     - breaks operation
     - dv is clocked at the boundary and the edge after it, the tm and sdi capture flops stay on
       the free-running clock, and the staging register and bit counter follow load_q whatever
       cnv does. A load commits at the first edge after tm leaves 10 that finds step 19, in idle
       too.
     - The logic bench: one conversion then 200 idle clocks with dv high for exactly one clock, a
       192-bit load in idle followed by a conversion checked against the new weights, 191- and
       193-bit loads in idle both discarded, and reset held with cnv low for 1000 clocks followed
       by a flagged first conversion. The reset test holds one instance at cnv low.
   * - R5-2
     - An 18-bit accumulator wraps with weights of 0xFFFF.
     - fails the logic bench row
     - The accumulator is 21 bits signed with no saturation, and dout keeps its clip.
     - The logic bench's largest-weight checks, and a one-bit-late load of the reset weights with a
       ramp input, where every code must be the clipped full-width sum (24 of its sums lie beyond
       18 bits). The ramp's codes are not monotonic, because the late weights are not, so the
       bench prints the falls as a listed miss, and the pending list holds it as
       logic_ramp_monotonic.
   * - R5-3
     - The estimated wires between blocks sat only in sar_adc.spice, while five testbenches join
       the blocks themselves, so the weights bench would not see the top-plate wires, a gain
       error of about 0.5 LSB per fF against the agreement row.
     - fails a row unseen
     - analog/sar_wires.spice holds every wire between blocks: 2 fF on each top plate with the
       comparator and switches at the array's trunk, 1 fF on each bridge node, 10 fF on clkc, smp
       and smp_b, and 2 fF on each comparator output. sar_adc.spice, the weights, switch,
       topplate_charge, cdac_hold and cdac_settle testbenches and the model's deck builder read
       it, and the weights testbench prints the top-plate wires' share of the fixed capacitance.
     - tests/test_model_bench.py checks every deck that joins two or more blocks for the include and
       its instance and refuses a joined deck without either. Rows topplate_share, weight_sum and
       model_agreement on the drawn core.
   * - R5-4
     - Reading cnv directly at a boundary turns a pulse every 20 clocks into 100 kS/s.
     - breaks operation
     - Every start comes from the cnv flop: at step 19 with the flop at 1 the next falling edge
       begins sampling.
     - The logic bench with one-clock pulses at periods of 20, 21, 33 and 4000 clocks, where the
       dv count equals the pulse count and smp rises exactly one clock after each edge that saw
       cnv.
   * - R5-5
     - Power at a rate counted the idle floor twice.
     - misstates a figure
     - Energy a conversion is the power at 200 kS/s less the idle power, over 200 kS/s.
     - The power testbench prints idle power, energy a conversion and the computed line. `make
       power_rate` measured cnv every 40 clocks once on transistors, outside CI, against the line
       (Datasheet, section Power against rate).
