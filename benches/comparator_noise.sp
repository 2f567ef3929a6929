* sar_comparator input-referred noise, a .noise estimate

.include analog/sar_comparator.spice

vsupply vdd 0 {vdd}
vcomparator vddc 0 {vdd}
vcommon cm 0 {vcm}

* clocked copy for the integration window
xrwp cm winp 0 sky130_fd_pr__res_high_po_5p73 l=1
xrwn cm winn 0 sky130_fd_pr__res_high_po_5p73 l=1
xcwp winp 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
xcwn winn 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
vclock clksrc 0 pulse(0 {vdd} 5n 0.2n 0.2n 20n 50n)
xclkbuf clksrc 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_4
xclocked winp winn clkc wout wbar vddc 0 sar_comparator
xwloadp wout 0 0 vdd vdd wnextp sky130_fd_sc_hd__buf_2
xwloadn wbar 0 0 vdd vdd wnextn sky130_fd_sc_hd__buf_2

* held copy for .noise
* a low source impedance so that the noise is referred to the comparator's own pins
vdiff srcp cm dc 0 ac 1
xrsp srcp inp 0 sky130_fd_pr__res_high_po_5p73 l=1
xrsn cm inn 0 sky130_fd_pr__res_high_po_5p73 l=1
xctp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
xctn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
vevaluate evalsrc 0 {vdd}
xevalbuf evalsrc 0 0 vdd vdd heldclk sky130_fd_sc_hd__buf_4
xheld inp inn heldclk outp outn vddc 0 sar_comparator
xloadp outp 0 0 vdd vdd nextp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd nextn sky130_fd_sc_hd__buf_2

* integration operating point
* With the clock held high the only DC solution is the metastable latch with the pair in triode,
* which is not where the decision is made. We hold the integrating nodes at mid-window and the
* latch nodes at ground through inductors, which leave the pair's own noise referred to its input
* unchanged. The hold level below is replaced by the measured mid-window value.
vhold hold 0 0.3
lholdp xheld.intp hold 1
lholdn xheld.intn hold 1
llatchp xheld.latp 0 1
llatchn xheld.latn 0 1

.control
set num_threads=1
tran 5p 15n
let half = v(vdd)[0] / 2
meas tran start when v(xclocked.clkb) = $&half fall=1
meas tran finish when v(xclocked.latp) = 0.05 rise=1
meas tran swing find v(xclocked.intp) at=finish
let window = finish - start
let bandwidth = 1 / (2 * window)
let midwindow = swing / 2
let window_ns = window * 1e9
alter vhold dc = $&midwindow
echo "window_ns = $&window_ns"

* noise band
* A box integration over the window T has a noise bandwidth of 1/(2T). The window runs from the
* tail turning on until the latch nodes leave ground, which leaves out the latch's own gain.
noise v(xheld.intn, xheld.intp) vdiff dec 20 1k $&bandwidth
setplot noise2
let noise_mv = inoise_total * 1e3
echo "noise_mv = $&noise_mv"
echo "noise_mv is a .noise estimate at the integration operating point, not a periodic noise analysis"
quit
.endc

.end
