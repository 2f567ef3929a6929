converter: whole converter from power-up, eight DC levels with the reset weights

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

* test inputs idle
xrtm1 0 tm1 0 sky130_fd_pr__res_high_po_5p73 l=1
xrtm0 0 tm0 0 sky130_fd_pr__res_high_po_5p73 l=1
xrsdi 0 sdi 0 sky130_fd_pr__res_high_po_5p73 l=1

* idle gap before level 8
* cnv is high from power-up and falls on the rising edge at 41.75 us, in step 18 of conversion 7,
* so conversion 7 publishes its code and the converter idles. cnv returns high gap later, and
* conversion 8 starts 0.375 us after that, delayed by exactly gap. A gap of 0 keeps cnv high and
* gives the free-running record.
.param gap=20u
.param cnv_low={gap > 0 ? 0 : vdd}
vcnv cnv_src 0 pwl(0 0 0.5u {vdd} 41.749u {vdd} 41.750u {cnv_low} {41.749u+max(gap,1u)} {cnv_low}
+ {41.750u+max(gap,1u)} {vdd})
xrcnv cnv_src cnv 0 sky130_fd_pr__res_high_po_5p73 l=1

* Conversion j runs from 2.125 + 5 j us and converts level j, and level 8 comes gap later. Each
* level is applied 0.1 us into the sampling phase of its conversion. Conversion 0 is the one after
* reset, which the logic flags invalid, and sees level 1 as well. Differential levels in volts:
* -1.470 -1.083 -0.612 -0.147 0.038 0.527 0.951 1.470
.param d1=-1.470 d2=-1.083 d3=-0.612 d4=-0.147 d5=0.038 d6=0.527 d7=0.951 d8=1.470
vip_src ip_src 0 pwl(0 {vcm+d1/2} 12.220u {vcm+d1/2} 12.230u {vcm+d2/2} 17.220u {vcm+d2/2}
+ 17.230u {vcm+d3/2} 22.220u {vcm+d3/2} 22.230u {vcm+d4/2} 27.220u {vcm+d4/2} 27.230u {vcm+d5/2}
+ 32.220u {vcm+d5/2} 32.230u {vcm+d6/2} 37.220u {vcm+d6/2} 37.230u {vcm+d7/2} {42.220u+gap} {vcm+d7/2}
+ {42.230u+gap} {vcm+d8/2})
vin_src in_src 0 pwl(0 {vcm-d1/2} 12.220u {vcm-d1/2} 12.230u {vcm-d2/2} 17.220u {vcm-d2/2}
+ 17.230u {vcm-d3/2} 22.220u {vcm-d3/2} 22.230u {vcm-d4/2} 27.220u {vcm-d4/2} 27.230u {vcm-d5/2}
+ 32.220u {vcm-d5/2} 32.230u {vcm-d6/2} 37.220u {vcm-d6/2} 37.230u {vcm-d7/2} {42.220u+gap} {vcm-d7/2}
+ {42.230u+gap} {vcm-d8/2})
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

* Gear integration gave the same codes at tt as the trapezoidal rule in 27% less time.
.option method=gear

* The 2 ns step limit holds through the gap as well, since ngspice sets it once for the whole
* transient. The gap adds about 18% of time points at every corner. A 5 ns limit took fewer points
* than the record without the gap but moved level 4 by one code at ff.
.csparam stop={47.5u+gap}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ip_src) v(in_src) v(vref) v(vref_src) v(vdd) v(dv) v(xadc.smp) v(xadc.clkc) v(xadc.mid_p)
+ v(xadc.mid_n) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 2n $&stop
wrdata converter.txt v(ip_src) v(in_src) v(vref) v(vref_src) v(vdd) v(dv) v(xadc.smp) v(xadc.clkc)
+ v(xadc.mid_p) v(xadc.mid_n) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1)
+ v(dout0)
echo "levels = 8" > converter.count
quit
.endc

.end
