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

* one evaluation phase from 5 ns
* Each trial starts from an operating point in reset, so the inputs are settled at the edge.
vclock clksrc 0 pulse(0 {vdd} 5n 0.2n 0.2n 124.8n 250n)
xclkbuf clksrc 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_4

xdut inp inn clkc outp outn vddc 0 sar_comparator

* next stage
xloadp outp 0 0 vdd vdd nextp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd nextn sky130_fd_sc_hd__buf_2

* integration accuracy, as in the decision testbench
.option reltol=1e-5

.control
set num_threads=1
save v(cmref) v(vddc) v(outp)

op
let reference = v(cmref)
set run_common = "$&reference"

* the run's common mode, then both ends of the fine decisions' range
* One run keeps its mismatch draw, so all three searches see the same comparator.
set found = 0
set position = 0
* The search's transients may step by up to 1 ns. Against 0.2 ns that moved the drawn comparator's
* offsets by at most 12 uV and their change by at most 2 uV (tt and ff draws).
foreach common $run_common 0 0.05
  set low = -0.064
  set high = 0.064
  repeat 16
    let trial = ($low + $high) / 2
    let positive = $common + trial / 2
    let negative = $common - trial / 2
    set trialtext = "$&trial"
    alter vsourcep dc = $&positive
    alter vsourcen dc = $&negative
    tran 20p 50n 0 1n
    let half = v(vddc)[0] / 2
    let decided = v(outp)[length(time) - 1]
    if decided > half
      set high = "$trialtext"
    else
      set low = "$trialtext"
    end
    destroy
  end
  let offset = ($low + $high) / 2
  let next = $position + 1
  set position = "$&next"
  if abs(offset) < 0.0639
    let count = $found + 1
    set found = "$&count"
  end
  if $position = 1
    set run_offset = "$&offset"
  end
  if $position = 2
    set zero_offset = "$&offset"
  end
  if $position = 3
    set fine_offset = "$&offset"
  end
end

* A search that ends at either limit has not found the offset, so nothing is printed.
if $found = 3
  let offset_mv = $run_offset * 1e3
  let offset_at_0_mv = $zero_offset * 1e3
  let offset_at_50m_mv = $fine_offset * 1e3
  let offset_change_mv = abs(offset_at_50m_mv - offset_at_0_mv)
  echo "offset_mv = $&offset_mv"
  echo "offset_at_0_mv = $&offset_at_0_mv"
  echo "offset_at_50m_mv = $&offset_at_50m_mv"
  echo "offset_change_mv = $&offset_change_mv"
else
  echo "an offset search reached the end of its range"
end
quit
.endc

.end
