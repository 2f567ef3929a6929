* sar_bootstrap: bootstrapped top-plate sampling switch with dummy and bridge reset

.subckt sar_bootstrap vin vinx vout mid vref smp smp_b vdd vss

* main switch and dummy
* Width is set by the top-plate load in hold, not by the on-resistance. Together the two
* devices put about 8.7 fF on the top plate at tt, which keeps the fixed part of the array's
* top-plate capacitance under 2% of CT at ff (cap low). Gate at vin + 1.5 V still gives
* under 400 ohm at ss, 1.71 V and 85 C, a time constant under 0.5 ns into the array.
* L = 0.18 cuts the hold leakage at ff and 85 C from a 1.4 V drop.
xmain vout gate vin vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16
* Same size and drain junction as the main switch, so its coupling and leakage
* from the other side's input cancel those of the main switch in the differential.
xdummy vout vss vinx vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16

* boost capacitor
* 12 x 12 um, about 0.3 pF, twelve times the load on the gate node, so the boost
* stays above 0.85 vdd. The capm plate (c0) is on the gate side, so the met3 plate and its
* substrate parasitic sit on the driven side.
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* charge during hold
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbottom_reset bottom hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* local hold phase
* The long pull-up delays the gate discharge by a few hundred ps after smp falls,
* so the top switch is already off for low inputs and the bottom plate never
* swings far below ground, whichever of smp and smp_b moves first.
xhold_up hold smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_down hold smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* bottom plate to the input
* A transmission gate on the clock phases, not a device on the boosted gate, so
* the bottom plate floats from the first moment of hold. Otherwise the gate
* discharge pulls the boost capacitor's charge out of the input just as the top
* plate is sampled.
xbottom_pass_n vin smp bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom_pass_p vin smp_b bottom vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost during track
xtop_gate gate drive top top sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* top switch drive
* Also a transmission gate on the clock phases. Tied through a device on the
* boosted gate, the pull-up would lift the floating bottom plate, and the gate
* with it, above vin + vdd at the hold edge.
xdrive_off drive smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrive_pass_n drive smp bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrive_pass_p drive smp_b bottom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge
* The cascode node is held at vdd during track, so neither device has more than
* vdd across its oxide while the gate sits at vin + vdd.
xcascode gate vdd cascode vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xdischarge cascode hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_hold cascode smp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* bridge node reset
* Long channel, so the hold leakage from vref stays near 3 pA at ff and 85 C.
xreset mid smp_b vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sar_bootstrap
