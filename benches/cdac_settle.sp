* CDAC settling of the largest step and bridge-node range, every capacitor switched on one side

.include analog/sar_cdac.spice
.include analog/sar_dac_driver.spice
.include analog/sar_range_driver.spice
.include analog/sar_bootstrap.spice
.include analog/sar_comparator.spice
.include analog/sar_wires.spice

* Tight tolerances, because the settling error is read in microvolts on floating
* nodes.
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17

* supplies
vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* full-scale input, so that every decision moves the p side as in a real conversion
vsourcep sourcep 0 {vref}
vsourcen sourcen 0 0
xrinp sourcep inp 0 sky130_fd_pr__res_high_po_0p35 l=2
xrinn sourcen inn 0 sky130_fd_pr__res_high_po_0p35 l=2

* sampling clock
* Hold for the first clock so the boost capacitor charges, then sample until 6.5 T.
vsample sample 0 pwl(0 0 250n 0 250.2n {vdd} 1625n {vdd} 1625.2n 0)
xsmp sample 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xsmp_b sample 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_2

* comparator held in reset, its state while the array settles
xclock 0 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_1

* driver inputs
* C10 rises at 7.5 T and is left alone for 1.25 us to give its final value. The other
* p-side inputs then rise one a clock on the falling edge, as in a conversion.
vdecision10 decision10 0 pwl(0 0 1875n 0 1875.2n {vdd})
vdecision9 decision9 0 pwl(0 0 3125n 0 3125.2n {vdd})
vdecision8 decision8 0 pwl(0 0 3375n 0 3375.2n {vdd})
vdecision7 decision7 0 pwl(0 0 3625n 0 3625.2n {vdd})
vdecision6 decision6 0 pwl(0 0 3875n 0 3875.2n {vdd})
vdecision5 decision5 0 pwl(0 0 4125n 0 4125.2n {vdd})
vdecision4 decision4 0 pwl(0 0 4375n 0 4375.2n {vdd})
vdecision3 decision3 0 pwl(0 0 4625n 0 4625.2n {vdd})
vdecision2 decision2 0 pwl(0 0 4875n 0 4875.2n {vdd})
vdecision1 decision1 0 pwl(0 0 5125n 0 5125.2n {vdd})
vdecision0 decision0 0 pwl(0 0 5375n 0 5375.2n {vdd})
xbufferp10 decision10 0 0 vdd vdd dp10 sky130_fd_sc_hd__buf_1
xbuffern10 0 0 0 vdd vdd dn10 sky130_fd_sc_hd__buf_1
xbufferp9 decision9 0 0 vdd vdd dp9 sky130_fd_sc_hd__buf_1
xbuffern9 0 0 0 vdd vdd dn9 sky130_fd_sc_hd__buf_1
xbufferp8 decision8 0 0 vdd vdd dp8 sky130_fd_sc_hd__buf_1
xbuffern8 0 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_1
xbufferp7 decision7 0 0 vdd vdd dp7 sky130_fd_sc_hd__buf_1
xbuffern7 0 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_1
xbufferp6 decision6 0 0 vdd vdd dp6 sky130_fd_sc_hd__buf_1
xbuffern6 0 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_1
xbufferp5 decision5 0 0 vdd vdd dp5 sky130_fd_sc_hd__buf_1
xbuffern5 0 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_1
xbufferp4 decision4 0 0 vdd vdd dp4 sky130_fd_sc_hd__buf_1
xbuffern4 0 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_1
xbufferp3 decision3 0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_1
xbuffern3 0 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_1
xbufferp2 decision2 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_1
xbuffern2 0 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_1
xbufferp1 decision1 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_1
xbuffern1 0 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_1
xbufferp0 decision0 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_1
xbuffern0 0 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_1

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

.control
* A 1 ns step limit left settle_lsb and step_mv unchanged at ss against 0.1 ns, in a quarter of
* the time.
tran 0.1n 5625n 0 1n
let difference = v(top_p) - v(top_n)

* C10 settling, 125 ns after its driver input crosses mid-supply
* The final value is extrapolated back from a line through two late points, so
* hold leakage at ff and 85 C does not read as settling error.
let half = v(vdd)[0] / 2
meas tran switched when v(dp10)=$&half rise=1
let probe = switched + 125n
let late = switched + 500n
let last = switched + 1100n
meas tran early find difference at=$&probe
meas tran before find difference at=1850n
meas tran settled find difference at=$&late
meas tran final find difference at=$&last
let droop = (final - settled) / (last - late)
let target = settled - droop * 375n
let settle_mv = 1000 * abs(early - target)
let step_mv = 1000 * (before - target)
let droop_mv_per_us = droop * 1e-3

* settling error in LSB of the output
* The held difference of the full-scale input is 512 LSB of the output at the top plates, so it
* carries the hold gain of this corner's array.
let settle_lsb = 512 * settle_mv / (1000 * before)

* C6 bottom plate back at vref, within the 10 mV that moves the top plate 0.1 LSB
meas tran released when v(smp)=$&half fall=1
meas tran returned when v(bn6)=1.49 rise=1 td=$&released
let ce_return_ns = (returned - released) * 1e9

* bridge nodes through the hold
meas tran mid_p_max max v(mid_p) from=1700n to=5625n
meas tran mid_p_min min v(mid_p) from=1700n to=5625n
meas tran mid_n_max max v(mid_n) from=1700n to=5625n
meas tran mid_n_min min v(mid_n) from=1700n to=5625n
meas tran top_p_min min v(top_p) from=1700n to=5625n
meas tran mid_end find v(mid_p) at=5600n
let mid_max = mid_p_max
if mid_n_max > mid_max
  let mid_max = mid_n_max
end
let mid_min = mid_p_min
if mid_n_min < mid_min
  let mid_min = mid_n_min
end

echo "settle_mv = $&settle_mv"
echo "settle_lsb = $&settle_lsb"
echo "step_mv = $&step_mv"
echo "droop_mv_per_us = $&droop_mv_per_us"
echo "ce_return_ns = $&ce_return_ns"
echo "mid_max_v = $&mid_max"
echo "mid_min_v = $&mid_min"
echo "mid_end_v = $&mid_end"
echo "top_min_v = $&top_p_min"
quit
.endc

.end
