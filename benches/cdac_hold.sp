* Hold transfer of the loaded array over eight DC levels, with Ce sampling the input

.include analog/sar_cdac.spice
.include analog/sar_dac_driver.spice
.include analog/sar_range_driver.spice
.include analog/sar_bootstrap.spice
.include analog/sar_comparator.spice
.include analog/sar_wires.spice

* Tight tolerances, because the bend is read in tenths of a millivolt on floating nodes.
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17

* supplies
vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* input, one differential level every 2 us
vsourcep sourcep 0 pwl(0 {vcm} 1n {vcm-0.65} 1999n {vcm-0.65} 2001n {vcm-0.45}
+ 3999n {vcm-0.45} 4001n {vcm-0.225} 5999n {vcm-0.225} 6001n {vcm-0.025} 7999n {vcm-0.025}
+ 8001n {vcm+0.025} 9999n {vcm+0.025} 10001n {vcm+0.225} 11999n {vcm+0.225}
+ 12001n {vcm+0.45} 13999n {vcm+0.45} 14001n {vcm+0.65} 15999n {vcm+0.65})
vsourcen sourcen 0 pwl(0 {vcm} 1n {vcm+0.65} 1999n {vcm+0.65} 2001n {vcm+0.45}
+ 3999n {vcm+0.45} 4001n {vcm+0.225} 5999n {vcm+0.225} 6001n {vcm+0.025} 7999n {vcm+0.025}
+ 8001n {vcm-0.025} 9999n {vcm-0.025} 10001n {vcm-0.225} 11999n {vcm-0.225}
+ 12001n {vcm-0.45} 13999n {vcm-0.45} 14001n {vcm-0.65} 15999n {vcm-0.65})
xrinp sourcep inp 0 sky130_fd_pr__res_high_po_0p35 l=2
xrinn sourcen inn 0 sky130_fd_pr__res_high_po_0p35 l=2

* sampling clock
* Each level holds for the first clock so the boost capacitors charge, then samples
* until 6.5 T. The held difference is read at 7 T, where D11 is evaluated.
vsample sample 0 pwl(0 0 250n 0 250.2n {vdd} 1625n {vdd} 1625.2n 0 2250n 0
+ 2250.2n {vdd} 3625n {vdd} 3625.2n 0 4250n 0 4250.2n {vdd} 5625n {vdd} 5625.2n 0 6250n 0
+ 6250.2n {vdd} 7625n {vdd} 7625.2n 0 8250n 0 8250.2n {vdd} 9625n {vdd} 9625.2n 0 10250n 0
+ 10250.2n {vdd} 11625n {vdd} 11625.2n 0 12250n 0 12250.2n {vdd} 13625n {vdd} 13625.2n 0
+ 14250n 0 14250.2n {vdd} 15625n {vdd} 15625.2n 0)
xsmp sample 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xsmp_b sample 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_2

* comparator in reset, driver inputs low
xclock 0 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_1
xlow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_1

* DAC drivers
xdriverp10 low bp10 vref 0 sar_dac_driver
xdriverp9 low bp9 vref 0 sar_dac_driver
xdriverp8 low bp8 vref 0 sar_dac_driver
xdriverp7 low bp7 vref 0 sar_dac_driver
xrangep low smp smp_b inp bp6 vref vdd 0 sar_range_driver
xdriverp5 low bp5 vref 0 sar_dac_driver
xdriverp4 low bp4 vref 0 sar_dac_driver
xdriverp3 low bp3 vref 0 sar_dac_driver
xdriverp2 low bp2 vref 0 sar_dac_driver
xdriverp1 low bp1 vref 0 sar_dac_driver
xdriverp0 low bp0 vref 0 sar_dac_driver
xdrivern10 low bn10 vref 0 sar_dac_driver
xdrivern9 low bn9 vref 0 sar_dac_driver
xdrivern8 low bn8 vref 0 sar_dac_driver
xdrivern7 low bn7 vref 0 sar_dac_driver
xrangen low smp smp_b inn bn6 vref vdd 0 sar_range_driver
xdrivern5 low bn5 vref 0 sar_dac_driver
xdrivern4 low bn4 vref 0 sar_dac_driver
xdrivern3 low bn3 vref 0 sar_dac_driver
xdrivern2 low bn2 vref 0 sar_dac_driver
xdrivern1 low bn1 vref 0 sar_dac_driver
xdrivern0 low bn0 vref 0 sar_dac_driver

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
save top_p top_n
tran 0.1n 16000n
let difference = v(top_p) - v(top_n)
meas tran held_0 find difference at=1750n
meas tran held_1 find difference at=3750n
meas tran held_2 find difference at=5750n
meas tran held_3 find difference at=7750n
meas tran held_4 find difference at=9750n
meas tran held_5 find difference at=11750n
meas tran held_6 find difference at=13750n
meas tran held_7 find difference at=15750n
set numdgt=12
print held_0 held_1 held_2 held_3 held_4 held_5 held_6 held_7
quit
.endc

.end
