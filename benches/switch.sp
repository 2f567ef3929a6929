* switch: bootstrapped switches into the array, held differential at the last decision

.include analog/sar_bootstrap.spice
.include analog/sar_cdac.spice
.include analog/sar_dac_driver.spice
.include analog/sar_range_driver.spice
.include analog/sar_comparator.spice
.include analog/sar_wires.spice

* Record of 64 conversions at 5 us with 31 input cycles (96.875 kHz) at -1 dBFS.
* Conversion 0 is a warm-up from the operating point, so the record runs from
* conversion 1.
.param period=5u clock=250n fin={31/64/period} amplitude={0.5*vref*0.891251}

vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* differential input through the source resistance
vsignal_p signal_p 0 sin({vcm} {amplitude} {fin} 0 0 0)
vsignal_n signal_n 0 sin({vcm} {-amplitude} {fin} 0 0 0)
xsource_p signal_p in_p 0 sky130_fd_pr__res_high_po_2p85 l=1.5
xsource_n signal_n in_n 0 sky130_fd_pr__res_high_po_2p85 l=1.5

* sampling clock, high for clocks 0 to 6, falling at 6.5 T
vsample sample 0 pulse(0 {vdd} 0 0.5n 0.5n {6.5*clock-0.5n} {period})
xsample_b sample 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_2
xsample smp_b 0 0 vdd vdd smp sky130_fd_sc_hd__inv_2

* comparator clock, first half of clocks 7 to 18
vclock clock_in 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5*clock-0.5n} {clock})
venable enable 0 pulse(0 {vdd} {6.75*clock} 0.5n 0.5n {12*clock-0.5n} {period})
xclkc clock_in enable 0 0 vdd vdd clkc sky130_fd_sc_hd__and2_1

* driver inputs held at 0 so the array holds the sample
vhigh high 0 {vdd}
xlow_p high 0 0 vdd vdd low_p sky130_fd_sc_hd__inv_1
xlow_n high 0 0 vdd vdd low_n sky130_fd_sc_hd__inv_1

* switches
xswitch_p in_p in_n top_p mid_p vref smp smp_b vdd 0 sar_bootstrap
xswitch_n in_n in_p top_n mid_n vref smp smp_b vdd 0 sar_bootstrap

* array and drivers
xarray top_p top_n mid_p mid_n bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 sar_cdac
xdrive_p10 low_p bp10 vref 0 sar_dac_driver
xdrive_p9 low_p bp9 vref 0 sar_dac_driver
xdrive_p8 low_p bp8 vref 0 sar_dac_driver
xdrive_p7 low_p bp7 vref 0 sar_dac_driver
xrange_p low_p smp smp_b in_p bp6 vref vdd 0 sar_range_driver
xdrive_p5 low_p bp5 vref 0 sar_dac_driver
xdrive_p4 low_p bp4 vref 0 sar_dac_driver
xdrive_p3 low_p bp3 vref 0 sar_dac_driver
xdrive_p2 low_p bp2 vref 0 sar_dac_driver
xdrive_p1 low_p bp1 vref 0 sar_dac_driver
xdrive_p0 low_p bp0 vref 0 sar_dac_driver
xdrive_n10 low_n bn10 vref 0 sar_dac_driver
xdrive_n9 low_n bn9 vref 0 sar_dac_driver
xdrive_n8 low_n bn8 vref 0 sar_dac_driver
xdrive_n7 low_n bn7 vref 0 sar_dac_driver
xrange_n low_n smp smp_b in_n bn6 vref vdd 0 sar_range_driver
xdrive_n5 low_n bn5 vref 0 sar_dac_driver
xdrive_n4 low_n bn4 vref 0 sar_dac_driver
xdrive_n3 low_n bn3 vref 0 sar_dac_driver
xdrive_n2 low_n bn2 vref 0 sar_dac_driver
xdrive_n1 low_n bn1 vref 0 sar_dac_driver
xdrive_n0 low_n bn0 vref 0 sar_dac_driver

* comparator and its logic load
xcomparator top_p top_n clkc outp outn vdd 0 sar_comparator
xload_p outp 0 0 vdd vdd outp_b sky130_fd_sc_hd__inv_1
xload_n outn 0 0 vdd vdd outn_b sky130_fd_sc_hd__inv_1

* wires between the blocks, estimates
xwires top_p top_n mid_p mid_n clkc smp smp_b outp outn 0 sar_wires

.options method=gear reltol=1e-4
.save v(top_p) v(top_n)

.control
set num_threads=1
echo "conversions 64" > record.txt
echo "cycles 31" >> record.txt
echo "period 5e-6" >> record.txt
echo "first 9.5e-6" >> record.txt
* The step may grow to 4 ns. At ss and 85 C that moved the SFDR from 96.6 to 97.0 dB against a
* 1 ns limit, and the run took 40% less time.
tran 1n 325u 0 4n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata switch.txt v(top_p) v(top_n)
quit
.endc

.end
