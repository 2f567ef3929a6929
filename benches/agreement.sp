agreement: whole converter loaded through the test mode, then eight DC levels

.include analog/sar_adc.spice

* supplies from power-up
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvref vref_src 0 pwl(0 0 0.5u {vref})
xrref vref_src vref_board 0 sky130_fd_pr__res_high_po_5p73 l=0.2

* board decoupling and package, not part of the IP
* Bond wire of about 1 mm and the pad with its protection, estimates.
cdecouple vref_board 0 1n
rbond vref_board vref_wire 0.2
lbond vref_wire vref 1n
cpad vref 0 1p

* 4 MHz clock, rising at 0
vclock clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
xrclock clk_src clk 0 sky130_fd_pr__res_high_po_5p73 l=1

* Reset is released at 1.56 us, 60 ns into a high phase. The logic takes the release through
* two flops on the falling edges at 1.625 and 1.875 us, and the first step is at 2.125 us.
vreset rst_src 0 pwl(0 0 1.56u 0 1.561u {vdd})
xrreset rst_src rst_n 0 sky130_fd_pr__res_high_po_5p73 l=1

* weight load
* load.spice holds the sources tm1_src and sdi_src, written with the weights of the run. tm1 rises
* at 2.25 us, each of the 192 bits is held from one rising edge to the next, and tm1 falls at
* 50.25 us. The bank takes the word at the conversion boundary at 52.125 us.
.include load.spice
xrtm1 tm1_src tm1 0 sky130_fd_pr__res_high_po_5p73 l=1
xrtm0 0 tm0 0 sky130_fd_pr__res_high_po_5p73 l=1
xrsdi sdi_src sdi 0 sky130_fd_pr__res_high_po_5p73 l=1
xrcnv vdd cnv 0 sky130_fd_pr__res_high_po_5p73 l=1

* Conversion j runs from 2.125 + 5 j us. Conversions 0 to 9 cover reset and the load; the bank
* takes the word where conversion 10 begins, and conversions 10 to 17 convert the levels, each
* applied 0.1 us into its sampling phase.
* Differential levels in volts, as in the converter testbench:
* -1.470 -1.083 -0.612 -0.147 0.038 0.527 0.951 1.470
.param d1=-1.470 d2=-1.083 d3=-0.612 d4=-0.147 d5=0.038 d6=0.527 d7=0.951 d8=1.470
vip_src ip_src 0 pwl(0 {vcm+d1/2} 57.220u {vcm+d1/2} 57.230u {vcm+d2/2} 62.220u {vcm+d2/2}
+ 62.230u {vcm+d3/2} 67.220u {vcm+d3/2} 67.230u {vcm+d4/2} 72.220u {vcm+d4/2} 72.230u {vcm+d5/2}
+ 77.220u {vcm+d5/2} 77.230u {vcm+d6/2} 82.220u {vcm+d6/2} 82.230u {vcm+d7/2} 87.220u {vcm+d7/2}
+ 87.230u {vcm+d8/2})
vin_src in_src 0 pwl(0 {vcm-d1/2} 57.220u {vcm-d1/2} 57.230u {vcm-d2/2} 62.220u {vcm-d2/2}
+ 62.230u {vcm-d3/2} 67.220u {vcm-d3/2} 67.230u {vcm-d4/2} 72.220u {vcm-d4/2} 72.230u {vcm-d5/2}
+ 77.220u {vcm-d5/2} 77.230u {vcm-d6/2} 82.220u {vcm-d6/2} 82.230u {vcm-d7/2} 87.220u {vcm-d7/2}
+ 87.230u {vcm-d8/2})
xrip ip_src vip 0 sky130_fd_pr__res_high_po_1p41 l=1
xrin in_src vin 0 sky130_fd_pr__res_high_po_1p41 l=1

xadc vip vin vref clk rst_n tm1 tm0 sdi cnv dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dv sdo vdd 0 sar_adc

* output pins see a pad-like load
cl9 dout9 0 50f
cl8 dout8 0 50f
cl7 dout7 0 50f
cl6 dout6 0 50f
cl5 dout5 0 50f
cl4 dout4 0 50f
cl3 dout3 0 50f
cl2 dout2 0 50f
cl1 dout1 0 50f
cl0 dout0 0 50f
cldv dv 0 50f
clsdo sdo 0 50f

* Gear integration: in `signoff sim signoff/sar_adc.toml agreement --corner tt` it gave the same
* eight codes as the trapezoidal rule with 26% fewer time points (135083 against 182834 over
* 92.5 us). This run is the longest of the sign-off.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ip_src) v(in_src) v(vref_src) v(vdd) v(dv) v(xadc.smp) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 2n 92.5u
wrdata agreement.txt v(ip_src) v(in_src) v(vref_src) v(vdd) v(dv) v(xadc.smp) v(dout9) v(dout8) v(dout7)
+ v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc

.end
