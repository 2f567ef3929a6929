* weights: steps, hold gain and fixed top-plate capacitance of the loaded array

.include analog/sar_cdac.spice
.include analog/sar_dac_driver.spice
.include analog/sar_range_driver.spice
.include analog/sar_bootstrap.spice
.include analog/sar_comparator.spice
.include analog/sar_wires.spice

.param swing=0.1
* Tight tolerances, because the small steps are differences of charge held on
* floating nodes.
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17

* supplies
vsupply vdd 0 {vdd}
vreference vref 0 dc {vref} ac 0

* input
* +swing for the first conversion and -swing for the second, so offsets from charge
* injection drop out of the hold gain.
vsourcep sourcep 0 pwl(0 {vcm+swing/2} 4900n {vcm+swing/2} 4901n {vcm-swing/2})
vsourcen sourcen 0 pwl(0 {vcm-swing/2} 4900n {vcm-swing/2} 4901n {vcm+swing/2})
xrinp sourcep inp 0 sky130_fd_pr__res_high_po_0p35 l=2
xrinn sourcen inn 0 sky130_fd_pr__res_high_po_0p35 l=2

* sampling clock
* Hold for the first clock so the boost capacitors charge. Each conversion then
* samples until 6.5 T and takes 20 T.
vsample sample 0 pwl(0 0 250n 0 250.2n {vdd} 1625n {vdd} 1625.2n 0 5000n 0 5000.2n {vdd}
+ 6625n {vdd} 6625.2n 0)
xsmp sample 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xsmp_b sample 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_2

* comparator held in reset so that its kickback stays out of the steps
xclock 0 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_1

* driver inputs
* The decisions are those of an input just above mid-scale (D11 = 1, then all 0) and,
* in the second conversion, just below it. Every capacitor thus moves once on each side
* while the common mode walks down as in any conversion.
vdecisionp10 decisionp10 0 pwl(0 0 1875n 0 1875.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionp9 decisionp9 0 pwl(0 0 7125n 0 7125.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionp8 decisionp8 0 pwl(0 0 7375n 0 7375.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionp7 decisionp7 0 pwl(0 0 7625n 0 7625.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionp6 decisionp6 0 pwl(0 0 7875n 0 7875.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionp5 decisionp5 0 pwl(0 0 8125n 0 8125.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionp4 decisionp4 0 pwl(0 0 8375n 0 8375.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionp3 decisionp3 0 pwl(0 0 8625n 0 8625.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionp2 decisionp2 0 pwl(0 0 8875n 0 8875.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionp1 decisionp1 0 pwl(0 0 9125n 0 9125.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionp0 decisionp0 0 pwl(0 0 9375n 0 9375.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionn10 decisionn10 0 pwl(0 0 6875n 0 6875.2n {vdd} 9875n {vdd} 9875.2n 0)
vdecisionn9 decisionn9 0 pwl(0 0 2125n 0 2125.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionn8 decisionn8 0 pwl(0 0 2375n 0 2375.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionn7 decisionn7 0 pwl(0 0 2625n 0 2625.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionn6 decisionn6 0 pwl(0 0 2875n 0 2875.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionn5 decisionn5 0 pwl(0 0 3125n 0 3125.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionn4 decisionn4 0 pwl(0 0 3375n 0 3375.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionn3 decisionn3 0 pwl(0 0 3625n 0 3625.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionn2 decisionn2 0 pwl(0 0 3875n 0 3875.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionn1 decisionn1 0 pwl(0 0 4125n 0 4125.2n {vdd} 4875n {vdd} 4875.2n 0)
vdecisionn0 decisionn0 0 pwl(0 0 4375n 0 4375.2n {vdd} 4875n {vdd} 4875.2n 0)
xbufferp10 decisionp10 0 0 vdd vdd dp10 sky130_fd_sc_hd__buf_1
xbufferp9 decisionp9 0 0 vdd vdd dp9 sky130_fd_sc_hd__buf_1
xbufferp8 decisionp8 0 0 vdd vdd dp8 sky130_fd_sc_hd__buf_1
xbufferp7 decisionp7 0 0 vdd vdd dp7 sky130_fd_sc_hd__buf_1
xbufferp6 decisionp6 0 0 vdd vdd dp6 sky130_fd_sc_hd__buf_1
xbufferp5 decisionp5 0 0 vdd vdd dp5 sky130_fd_sc_hd__buf_1
xbufferp4 decisionp4 0 0 vdd vdd dp4 sky130_fd_sc_hd__buf_1
xbufferp3 decisionp3 0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_1
xbufferp2 decisionp2 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_1
xbufferp1 decisionp1 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_1
xbufferp0 decisionp0 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_1
xbuffern10 decisionn10 0 0 vdd vdd dn10 sky130_fd_sc_hd__buf_1
xbuffern9 decisionn9 0 0 vdd vdd dn9 sky130_fd_sc_hd__buf_1
xbuffern8 decisionn8 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_1
xbuffern7 decisionn7 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_1
xbuffern6 decisionn6 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_1
xbuffern5 decisionn5 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_1
xbuffern4 decisionn4 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_1
xbuffern3 decisionn3 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_1
xbuffern2 decisionn2 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_1
xbuffern1 decisionn1 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_1
xbuffern0 decisionn0 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_1

* DAC drivers
xdriverp10 dp10 bp10 vref 0 sar_dac_driver
xdriverp9 dp9 bp9 vref 0 sar_dac_driver
xdriverp8 dp8 bp8 vref 0 sar_dac_driver
xdriverp7 dp7 bp7 vref 0 sar_dac_driver
xrangep dp6 smp smp_b inp bp6 vref vdd 0 sar_range_driver
xdriverp5 dp5 bp5 vref 0 sar_dac_driver
xdriverp4 dp4 bp4 vref 0 sar_dac_driver
xdriverp3 dp3 bp3 vref 0 sar_dac_driver
xdriverp2 dp2 bp2 vref 0 sar_dac_driver
xdriverp1 dp1 bp1 vref 0 sar_dac_driver
xdriverp0 dp0 bp0 vref 0 sar_dac_driver
xdrivern10 dn10 bn10 vref 0 sar_dac_driver
xdrivern9 dn9 bn9 vref 0 sar_dac_driver
xdrivern8 dn8 bn8 vref 0 sar_dac_driver
xdrivern7 dn7 bn7 vref 0 sar_dac_driver
xrangen dn6 smp smp_b inn bn6 vref vdd 0 sar_range_driver
xdrivern5 dn5 bn5 vref 0 sar_dac_driver
xdrivern4 dn4 bn4 vref 0 sar_dac_driver
xdrivern3 dn3 bn3 vref 0 sar_dac_driver
xdrivern2 dn2 bn2 vref 0 sar_dac_driver
xdrivern1 dn1 bn1 vref 0 sar_dac_driver
xdrivern0 dn0 bn0 vref 0 sar_dac_driver

* array, switches and comparator as in the converter
xarray top_p top_n mid_p mid_n bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 sar_cdac
xswitchp inp inn top_p mid_p vref smp smp_b vdd 0 sar_bootstrap
xswitchn inn inp top_n mid_n vref smp smp_b vdd 0 sar_bootstrap
xcomparator top_p top_n clkc outp outn vdd 0 sar_comparator
xloadp outp 0 0 vdd vdd nextp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd nextn sky130_fd_sc_hd__buf_2

* wires between the blocks, estimates
xwires top_p top_n mid_p mid_n clkc smp smp_b outp outn 0 sar_wires

* AC probes, open in every other analysis
iprobe_p 0 top_p dc 0 ac 0
iprobe_n 0 top_n dc 0 ac 0

.control
set num_threads=1
set numdgt=12
save top_p top_n sourcep sourcen

* estimated wires on the top plates, part of their fixed capacitance
let wire_top_p = @c.xwires.ctop_p[capacitance]
let wire_top_n = @c.xwires.ctop_n[capacitance]
print wire_top_p wire_top_n

* top-plate capacitance at the hold operating point
* A volt of AC on vref moves every bottom plate through its driver, which gives the
* coupled share, and a current into each top plate gives its total capacitance. At
* 1 MHz the drivers are far faster and the off switches far stiffer than that.
op
let hold_top_p = v(top_p)
let hold_top_n = v(top_n)
print hold_top_p hold_top_n
alter @vreference[acmag] = 1
ac lin 1 1meg 1meg
let ac_frequency = real(frequency)
let coupled_p_re = real(v(top_p))
let coupled_p_im = imag(v(top_p))
let coupled_n_re = real(v(top_n))
let coupled_n_im = imag(v(top_n))
print ac_frequency coupled_p_re coupled_p_im coupled_n_re coupled_n_im
alter @vreference[acmag] = 0
alter @iprobe_p[acmag] = 1
ac lin 1 1meg 1meg
let inject_p_re = real(v(top_p))
let inject_p_im = imag(v(top_p))
print inject_p_re inject_p_im
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 1
ac lin 1 1meg 1meg
let inject_n_re = real(v(top_n))
let inject_n_im = imag(v(top_n))
print inject_n_re inject_n_im
alter @iprobe_n[acmag] = 0


* two conversions
* The step may grow to 4 ns. Every weight at tt moved by less than 1e-4 LSB against a 1 ns limit,
* and the run took a quarter less time.
tran 1n 9800n 0 4n
let difference = v(top_p) - v(top_n)
let input = v(sourcep) - v(sourcen)
meas tran input_a find input at=1600n
meas tran input_b find input at=6600n

* held difference at every evaluation instant, 7 T to 18 T of each conversion
meas tran held_a_0 find difference at=1750n
meas tran held_a_1 find difference at=2000n
meas tran held_a_2 find difference at=2250n
meas tran held_a_3 find difference at=2500n
meas tran held_a_4 find difference at=2750n
meas tran held_a_5 find difference at=3000n
meas tran held_a_6 find difference at=3250n
meas tran held_a_7 find difference at=3500n
meas tran held_a_8 find difference at=3750n
meas tran held_a_9 find difference at=4000n
meas tran held_a_10 find difference at=4250n
meas tran held_a_11 find difference at=4500n
meas tran held_b_0 find difference at=6750n
meas tran held_b_1 find difference at=7000n
meas tran held_b_2 find difference at=7250n
meas tran held_b_3 find difference at=7500n
meas tran held_b_4 find difference at=7750n
meas tran held_b_5 find difference at=8000n
meas tran held_b_6 find difference at=8250n
meas tran held_b_7 find difference at=8500n
meas tran held_b_8 find difference at=8750n
meas tran held_b_9 find difference at=9000n
meas tran held_b_10 find difference at=9250n
meas tran held_b_11 find difference at=9500n

print input_a input_b
print held_a_0 held_a_1 held_a_2 held_a_3 held_a_4 held_a_5 held_a_6 held_a_7 held_a_8 held_a_9 held_a_10 held_a_11
print held_b_0 held_b_1 held_b_2 held_b_3 held_b_4 held_b_5 held_b_6 held_b_7 held_b_8 held_b_9 held_b_10 held_b_11
quit
.endc

.end
