* sar_dac_driver: bottom-plate inverter from the reference

.subckt sar_dac_driver in out vref vss

* Minimum devices are enough. At ss and -20 C the C10 step settles far below
* 0.1 LSB within the 125 ns low phase, and smaller gates waste less power.
xpull_up out in vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpull_down out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sar_dac_driver
