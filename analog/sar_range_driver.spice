* sar_range_driver: C6 bottom-plate driver with input sampling

.subckt sar_range_driver in smp smp_b vin out vref vdd vss

* late copies of the sampling clocks
* The gate and the inverter must change only after the top-plate switch has
* opened, because any charge the bottom plate takes while the top plate is still
* held comes back as a signal-dependent error. Both copies go late only at the
* end of sampling, through a long series device charging 30 fF (about 4 ns at ff).
xlate_up smp_late smp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_down smp_late smp_b late_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_starve late_tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_load smp_late vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xlate_b_up smp_b_late smp late_b_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_b_starve late_b_tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_b_down smp_b_late smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_b_load smp_b_late vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* input transmission gate
* Low-threshold devices, because at ss and -20 C standard ones are both nearly off
* near mid-range and distort at -70 dBc even at 4 um. Leakage while open does no
* harm since the inverter then drives the plate.
xpass_n out smp_late vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_p out smp_b_late vin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* tri-state inverter from vref
* Minimum devices are enough. C6's bottom plate is back within 10 mV of vref about
* 30 ns after sampling ends at ss, well inside the first 125 ns phase.
xup_data up in vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_enable out smp_late up vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_enable out smp_b_late down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_data down in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sar_range_driver
