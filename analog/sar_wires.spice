* sar_wires: estimated wires between the blocks, until the top level is drawn

.subckt sar_wires top_p top_n mid_p mid_n clkc smp smp_b outp outn vss

* top plates
* met4 from the array's trunk to the comparator inputs and the switch outputs, both placed at
* the trunk. A fF here that the weights testbench did not see would be a gain error of about
* 0.5 LSB at full scale, so every testbench that joins the blocks includes this file.
ctop_p top_p vss 2f
ctop_n top_n vss 2f

* bridge nodes, reset pfet to the array's bridge-node port
cmid_p mid_p vss 1f
cmid_n mid_n vss 1f

* clocks from the logic's buffers
cclkc clkc vss 10f
csmp smp vss 10f
csmp_b smp_b vss 10f

* comparator outputs to the logic's input buffers
coutp outp vss 2f
coutn outn vss 2f

.ends sar_wires
