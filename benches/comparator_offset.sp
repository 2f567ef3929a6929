* sar_comparator input offset by successive approximation

.include analog/sar_comparator.spice

vsupply vdd 0 {vdd}
vcomparator vddc 0 {vdd}
vreference cmref 0 {vcm}

* inputs, moved by the search below
vsourcep srcp 0 {vcm}
vsourcen srcn 0 {vcm}

* source impedance and top-plate load
xrsp srcp inp 0 sky130_fd_pr__res_high_po_0p35 l=22
xrsn srcn inn 0 sky130_fd_pr__res_high_po_0p35 l=22
xctp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
xctn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65

* one evaluation phase from 50 ns to 175 ns
vclock clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 124.8n 250n)
xclkbuf clksrc 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_4

xdut inp inn clkc outp outn vddc 0 sar_comparator

* next stage
xloadp outp 0 0 vdd vdd nextp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd nextn sky130_fd_sc_hd__buf_2

* integration accuracy, as in the decision testbench
.option reltol=1e-5

.control
set num_threads=1

op
let reference = v(cmref)
set common = "$&reference"

* search over +-64 mV of inp - inn
set low = -0.064
set high = 0.064
repeat 16
  let trial = ($low + $high) / 2
  let positive = $common + trial / 2
  let negative = $common - trial / 2
  set trialtext = "$&trial"
  alter vsourcep dc = $&positive
  alter vsourcen dc = $&negative
  tran 20p 180n 0 0.2n
  let half = v(vddc)[0] / 2
  let decided = v(outp)[length(time) - 1]
  if decided > half
    set high = "$trialtext"
  else
    set low = "$trialtext"
  end
end

let offset_mv = ($low + $high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
quit
.endc

.end
