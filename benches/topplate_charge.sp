* topplate_charge: charge held on one top plate against its voltage, switch open

.include analog/sar_bootstrap.spice
.include analog/sar_cdac.spice
.include analog/sar_dac_driver.spice
.include analog/sar_range_driver.spice
.include analog/sar_comparator.spice
.include analog/sar_wires.spice

vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vinput input 0 {vcm}

* Track for the first 0.5 us so the bridge node starts from vref, then hold.
* The comparator stays in reset, as it is at the sampling instant.
vhigh high 0 {vdd}
vsample sample 0 pulse({vdd} 0 0.5u 0.5n 0.5n 1 2)
xsample_b sample 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_1
xsample smp_b 0 0 vdd vdd smp sky130_fd_sc_hd__inv_1
xlow high 0 0 vdd vdd low sky130_fd_sc_hd__inv_1
xclkc high 0 0 vdd vdd clkc sky130_fd_sc_hd__inv_1

* The p top plate is swept slowly by a probe source, so the probe current is the
* displacement current of everything that hangs on the plate. The probe sits at
* the input level while tracking, because a DC current there would bury the fC
* we are after under the seven digits that meas keeps.
vprobe top_p 0 pwl(0 {vcm} 0.7u {vcm} 0.9u 0 1u 0 16u 1.5 17u 1.5)
vother top_n 0 0.02

xswitch_p input input top_p mid_p vref smp smp_b vdd 0 sar_bootstrap
xswitch_n input input top_n mid_n vref smp smp_b vdd 0 sar_bootstrap
xarray top_p top_n mid_p mid_n bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 sar_cdac
xdrive_p10 low bp10 vref 0 sar_dac_driver
xdrive_p9 low bp9 vref 0 sar_dac_driver
xdrive_p8 low bp8 vref 0 sar_dac_driver
xdrive_p7 low bp7 vref 0 sar_dac_driver
xrange_p low smp smp_b input bp6 vref vdd 0 sar_range_driver
xdrive_p5 low bp5 vref 0 sar_dac_driver
xdrive_p4 low bp4 vref 0 sar_dac_driver
xdrive_p3 low bp3 vref 0 sar_dac_driver
xdrive_p2 low bp2 vref 0 sar_dac_driver
xdrive_p1 low bp1 vref 0 sar_dac_driver
xdrive_p0 low bp0 vref 0 sar_dac_driver
xdrive_n10 low bn10 vref 0 sar_dac_driver
xdrive_n9 low bn9 vref 0 sar_dac_driver
xdrive_n8 low bn8 vref 0 sar_dac_driver
xdrive_n7 low bn7 vref 0 sar_dac_driver
xrange_n low smp smp_b input bn6 vref vdd 0 sar_range_driver
xdrive_n5 low bn5 vref 0 sar_dac_driver
xdrive_n4 low bn4 vref 0 sar_dac_driver
xdrive_n3 low bn3 vref 0 sar_dac_driver
xdrive_n2 low bn2 vref 0 sar_dac_driver
xdrive_n1 low bn1 vref 0 sar_dac_driver
xdrive_n0 low bn0 vref 0 sar_dac_driver
xcomparator top_p top_n clkc outp outn vdd 0 sar_comparator
xload_p outp 0 0 vdd vdd outp_b sky130_fd_sc_hd__inv_1
xload_n outn 0 0 vdd vdd outn_b sky130_fd_sc_hd__inv_1

* wires between the blocks, estimates
xwires top_p top_n mid_p mid_n clkc smp smp_b outp outn 0 sar_wires

.options method=gear reltol=1e-5
.save v(top_p) i(vprobe) v(mid_p)

.control
set num_threads=1
tran 10n 17u
let charge = -integ(i(vprobe))
meas tran charge_end find charge when v(top_p)=0.02 rise=1
meas tran charge_top find charge when v(top_p)=1.42 rise=1

* local capacitance from 20 mV steps either side
meas tran charge_end_below find charge when v(top_p)=0.01 rise=1
meas tran charge_end_above find charge when v(top_p)=0.03 rise=1
meas tran charge_top_below find charge when v(top_p)=1.41 rise=1
meas tran charge_top_above find charge when v(top_p)=1.43 rise=1
let cap_end_ff = (charge_end_above - charge_end_below) / 0.02 * 1e15
let cap_top_ff = (charge_top_above - charge_top_below) / 0.02 * 1e15

* charge off the straight line through the two ends of the input range
let bow = charge - charge_end - (charge_top - charge_end) * (v(top_p) - 0.02) / 1.4
meas tran bow_max max bow from=2.0u to=15.0u
meas tran bow_min min bow from=2.0u to=15.0u
let bow_fc = max(abs(bow_max), abs(bow_min)) * 1e15
echo "cap_end_ff = $&cap_end_ff"
echo "cap_top_ff = $&cap_top_ff"
echo "charge_bow_fc = $&bow_fc"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata topplate_charge.txt v(top_p) charge v(mid_p)
quit
.endc

.end
