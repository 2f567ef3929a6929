* StrongARM comparator with a pfet input pair and an SR output latch

.subckt sar_comparator inp inn clkc outp outn vdd vss

* clock inversion
* sized to pull the tail gate down in about 100 ps
xclkp clkb clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkn clkb clkc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail
* about 12 uA at tt. The low current keeps the pair near weak inversion, where its gm/I and with
* it the gain ahead of the latch are highest, at the cost of a slower decision.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* lvt for headroom at vcm = 0.8 V, width kept small against the top-plate load and kickback
* Drains are the outer diffusions, so junction area lands on the integrating nodes, not the tail.
xinp intp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58
xinn intn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58

* integrating capacitors
* 20 fF a side plus about 14 fF of drawn wiring sets the integration window and with it the
* pair's share of the noise. The capacitor was 31 fF before the block was drawn. The wiring
* and the wider latch made the slow-corner decision 25 ns, so it was cut to bring that to 23.5 ns.
xcip intp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin intn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* regenerative latch
* The pfets are lvt so that they take over before the integrating nodes reach the tail, which
* sits only about 0.65 V above the inputs at vcm = 0. With standard pfets the pair went into
* triode first and the latch's own mismatch decided.
* At vcm = 0 the pair gives a gain of only 2 to 5 before it enters triode, so the latch nodes'
* kT/C dominates the noise there. Width brings capacitance and transconductance together and
* lowers that term, while added capacitance alone did not. Drains are the inner diffusion.
* Their threshold mismatch, referred through that low gain, also sets how far the offset moves
* between vcm = 0 and 0.05. At 16 um the drawn block's ff sample 2 moved it 1.54 mV, over the
* 1.46 mV row, and 20 um brought it to 0.85 mV for 0.9 ns more decision time at ss.
xlatp latp latn intp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xlatn latn latp intn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* nfets only finish the regeneration
xlanp latp latn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlann latn latp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to ground
* minimum width clears 40 fF well inside the 125 ns reset phase
xrip intp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrin intn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrlp latp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrln latn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch buffers
* The lower input draws more current, so latn rises when inp is the higher one.
* minimum inverters load both latch nodes equally
xbsp setb latn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbsn setb latn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbrp resetb latp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbrn resetb latp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NAND SR latch
* equal pull-up and stacked pull-down strength, enough for a buf_2 input
xqpa outp setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqpb outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqna outp setb qmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqnb qmid outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnpa outn resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnpb outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnna outn resetb nmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnnb nmid outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends sar_comparator
