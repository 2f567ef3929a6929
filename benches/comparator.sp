* sar_comparator decision time at 0.5 mV overdrive

.include analog/sar_comparator.spice

.param high = {vcm + 0.25m}
.param low = {vcm - 0.25m}

* supplies
vsupply vdd 0 {vdd}
vcomparator vddc 0 {vdd}

* inputs alternate in sign every decision
vsourcep srcp 0 pwl(0 {high} 385n {high} 386n {low} 635n {low} 636n {high} 885n {high} 886n {low}
+ 1135n {low} 1136n {high} 1385n {high} 1386n {low})
vsourcen srcn 0 pwl(0 {low} 385n {low} 386n {high} 635n {high} 636n {low} 885n {low} 886n {high}
+ 1135n {high} 1136n {low} 1385n {low} 1386n {high})

* source impedance and top-plate load
* 23 kOhm into 1.04 pF settles in the reset phase but holds the kickback through the decision
xrsp srcp inp 0 sky130_fd_pr__res_high_po_0p35 l=22
xrsn srcn inn 0 sky130_fd_pr__res_high_po_0p35 l=22
xctp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
xctn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65

* comparator clock
vclock clksrc 0 pulse(0 {vdd} 250n 0.2n 0.2n 124.8n 250n)
xclkbuf clksrc 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_4

xdut inp inn clkc outp outn vddc 0 sar_comparator

* next stage
xloadp outp 0 0 vdd vdd nextp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd nextn sky130_fd_sc_hd__buf_2

* integration accuracy
* At the default reltol a 0.05 mV input can resolve the wrong way. With these settings it resolves
* correctly, so the 0.5 mV decisions keep a tenfold margin over the simulator's own error.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 20p 1650n 0 0.2n
wrdata comparator.txt v(clkc) v(outp) v(outn) v(inp) v(inn) v(vddc) i(vcomparator)
quit
.endc

.end
