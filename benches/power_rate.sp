power_rate: whole converter started by one cnv pulse every 40 clocks, 100 kS/s, supply and reference power

.include analog/sar_adc.spice

* supplies, each through its own ammeter
vvdd vdd_src 0 pwl(0 0 0.5u {vdd})
vmeter_vdd vdd_src vdd 0
vvref vref_src 0 pwl(0 0 0.5u {vref})
xrref vref_src vref_board 0 sky130_fd_pr__res_high_po_5p73 l=0.2

* board decoupling and package, not part of the IP
* Bond wire of about 1 mm and the pad with its protection, estimates.
cdecouple vref_board 0 1n
vmeter_vref vref_board vref_pin 0
rbond vref_pin vref_wire 0.2
lbond vref_wire vref 1n
cpad vref 0 1p

vclock clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
xrclock clk_src clk 0 sky130_fd_pr__res_high_po_5p73 l=1
* released 60 ns into a high phase, first step at 2.125 us
vreset rst_src 0 pwl(0 0 1.56u 0 1.561u {vdd})
xrreset rst_src rst_n 0 sky130_fd_pr__res_high_po_5p73 l=1
xrtm1 0 tm1 0 sky130_fd_pr__res_high_po_5p73 l=1
xrtm0 0 tm0 0 sky130_fd_pr__res_high_po_5p73 l=1
xrsdi 0 sdi 0 sky130_fd_pr__res_high_po_5p73 l=1

* cnv high for one clock every 40 clocks from the rising edge at 2 us
* Conversion k starts at 2.375 + 10 k us, one clock after the falling edge that takes the pulse.
vcnv cnv_src 0 pulse(0 {vdd} 1.999u 1n 1n 249n 10u)
xrcnv cnv_src cnv 0 sky130_fd_pr__res_high_po_5p73 l=1

* the -1 dBFS sine of the power testbench
vip_src ip_src 0 sin({vcm} {0.4456*vref} 87.5k)
vin_src in_src 0 sin({vcm} {-0.4456*vref} 87.5k)
xrip ip_src vip 0 sky130_fd_pr__res_high_po_1p41 l=1
xrin in_src vin 0 sky130_fd_pr__res_high_po_1p41 l=1

xadc vip vin vref clk rst_n tm1 tm0 sdi cnv dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dv sdo vdd 0 sar_adc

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

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(vref) i(vmeter_vdd) i(vmeter_vref) v(xadc.smp)
* the power testbench's 0.5 ns step
tran 0.5n 54.3u
wrdata power_rate.txt v(vdd) v(vref) i(vmeter_vdd) i(vmeter_vref) v(xadc.smp)
echo "conversions = 4" > power_rate.count
echo "cnv_period = 40" > power_rate.cnv
quit
.endc

.end
