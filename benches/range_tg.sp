* sar_range_driver input gate tracking a near-Nyquist input into 2 Cu

.include analog/sar_range_driver.spice

* Tight tolerances, because the harmonics sit near -90 dBc.
.options reltol=1e-5 abstol=1e-14 vntol=1e-7

* supplies
vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* 0.08 to 1.42 V at 97.65625 kHz, the input range of the converter near Nyquist
vsource source 0 sin({vcm} 0.67 97.65625k)
xrin source vin 0 sky130_fd_pr__res_high_po_0p35 l=2

* sampling, with the data input low
xsmp vdd 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xsmp_b vdd 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_2
xdata 0 0 0 vdd vdd in sky130_fd_sc_hd__buf_1

xdut in smp smp_b vin out vref vdd 0 sar_range_driver

* load
* Both units of C6 to ground, which is harsher than in the converter, where the
* top plate follows the input as well.
xunit0 out 0 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xunit1 out 0 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
cbottom out 0 1.3f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2n 12.3u 2u 2n
wrdata range_tg.txt v(out) v(vin)
quit
.endc

.end
