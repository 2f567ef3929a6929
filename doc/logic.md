# SAR logic

The logic (rtl/sar_logic.sv) runs the converter on the falling edge of the 4 MHz clock. A
conversion takes 20 steps: sampling in steps 0 to 6, the decisions D11 to D0 in steps 7 to 18,
and step 19, whose falling edge publishes the code with dv. Each decision is stored in the raw
register and pulls down one bottom plate through drive_p or drive_n. The code is the sum of the
twelve weights of the bank, each added or taken away by its decision, from a start of 512 LSB,
rounded and clipped to 0 to 1023. One 21-bit accumulator forms it through one weight multiplexer.
Each decision is added in the step after it, from the raw register, so the adder's inputs move
once a step at the clock edge and never with the comparator's output, and D0 is added on the way
to dout at the boundary. The multiplexer's output is zero outside those steps. Twelve weights of
0xFFFF reach +819220 or -753620 in 1/64 LSB, inside 21 bits, so the accumulator needs no
saturation.

## Starting and idling

A conversion starts when the logic sits at step 19 and the cnv flop, which takes cnv on every
falling edge, holds 1. The next falling edge then raises smp for step 0, one clock after the edge
that saw cnv. With cnv tied high every boundary starts the next conversion, which is the
free-running 200 kS/s. With the cnv flop at 0 the converter publishes once at step 19 and then
idles there with smp and clkc low, until the flop holds 1. One-clock pulses of cnv at any period
of 20 clocks or more each give exactly one conversion.

The driver inputs keep the last conversion's decisions through idle and are cleared by the edge
that starts sampling, as in free-running operation. Clearing them on the way into idle, with smp
low, raised every bottom plate at once while the bridge node floated: the plates still held at
vref were kicked up through the LSB array (one to 2.23 V at ff), and the bridge node reached
1.607 V against the 1.6 V of the bridge_node_high row. While smp is high the reset switch holds
the node at vref, so the same return leaves it at 1.506 V.

A load in mode 10 runs whatever cnv does. A load of exactly 192 bits commits at the first edge
after tm leaves 10 that finds step 19, at a boundary or in idle.

## Clock gating

Every register outside the capture flops sees the clock only through the kit's
sky130_fd_sc_hd__dlclkp_1. A gate latches its enable while its clock is low and passes the high
phase that follows. Every enable comes from falling-edge flops, so it is settled half a period
before the latch closes, and it says whether the next falling edge changes the registers behind
the gate. A gate whose registers can only change while another gate's clock runs hangs below that
gate, so that its latch is still in idle.

| gate | clock from | enable | registers |
|---|---|---|---|
| (none) | clk | always | reset synchroniser, cnv_q, load_q, raw_q, sdi_q |
| sequence_gate | clk | not (step 19, idle and cnv_q low) | step, idle, smp |
| dv_gate | clk | boundary, or dv high | dv |
| load_gate | clk | load_q, or bit count not 0 | the three gates below |
| staging_gate | load_gate | load_q | staging register |
| count_gate | load_gate | load_q, or step 19 with a count not 0 | bit count |
| bank_gate | load_gate | commit | weight bank |
| comparator_gate | sequence_gate | steps 7 to 18 | clkc |
| accumulator_gate | sequence_gate | steps 8 to 18, or boundary | accumulator |
| dout_gate | sequence_gate | boundary | dout, warm-up count |
| sdo_gate | sequence_gate | raw_q, or sdo high | sdo |
| decision_group[0] | sequence_gate | steps 15 to 18, or a start | D3 to D0, drivers of plates 0 to 2 |
| decision_group[1] | sequence_gate | steps 11 to 14, or a start | D7 to D4, drivers of plates 3 to 6 |
| decision_group[2] | sequence_gate | steps 7 to 10, or a start | D11 to D8, drivers of plates 7 to 10 |

sdo follows a change of tm one clock late, because the read-out takes tm from its capture flop.
That clock lies inside the first word after the change, which is discarded anyway.

## Flow

The stock ORFS flow routes the logic (`make flow`) and repairs it at the kit's slow and fast
Liberty views with a 5% derate. The tree builder works only on the free clock and on the staging,
bank and count clocks. Every other gated clock drives its flops and gates straight from its
gating cell, because a tree of three buffers on such a net drew more power than the flops it
clocked. The timing bench (measure/logic_flow.py) requires a setup and a hold check on the enable
of every gating cell.

## Power

The power is taken from report_power on the routed netlist at tt, with the activity of a
gate-level simulation of that netlist (flow/sar_logic_activity_tb.sv) that checks every code it
publishes. Before gating, the logic drew 39.77 uW at 200 kS/s (sequential 13.90, combinational
16.55 and clock 9.32 uW, measured in the same way on the routed netlist of 654e758). The figures
below come from the routed netlist of the clean-clone CI of eb32985: the first and last rows from
its power testbench, the middle one from measure.logic_power with cnv_period=40 on the same
netlist.

| activity | record | total (uW) | sequential | combinational | clock |
|---|---|---|---|---|---|
| cnv high, 200 kS/s | 16 conversions | 26.84 | 7.16 | 15.07 | 4.61 |
| cnv pulsed every 40 clocks, 100 kS/s | 16 conversions | 14.65 | 4.12 | 7.58 | 2.94 |
| idle, cnv low | 200 clocks | 2.15 | 0.98 | 0.01 | 1.17 |

The 15 uW target at 200 kS/s is missed. The accumulator path (its 21 flops, the adder, the weight
multiplexer and the step decoder with its buffers) draws about half of the total, and the step
counter's bits, which fan out to the decision selects, are the busiest nets. Computing the code
combinationally from the raw register and the bank reached 12.9 uW, but the specification asks for
a weight multiplexer and one accumulator, so that design was not kept. An earlier routing of the
same logic gave 23.5 uW, so the placement alone moves the figure by some 3 uW. The attempts are
in the design failures. In idle the six capture flops draw 0.98 uW, and the gating latches on the
free clock and the free clock's buffers and wires the rest. These are what the clock running at
4 MHz in idle costs, so the 2 uW idle target is missed by the logic alone.
