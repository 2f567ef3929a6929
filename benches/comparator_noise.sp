* sar_comparator input-referred noise, a .noise estimate with the latch term

.include analog/sar_comparator.spice

vsupply vdd 0 {vdd}
vcomparator vddc 0 {vdd}
vcommon cm 0 {vcm}
babsolute absolute 0 v = temper + 273.15

* clocked copy for the window and the input-referred factors
* evaluation from 5 ns, inputs moved by the searches below
vsourcep srcp 0 {vcm}
vsourcen srcn 0 {vcm}
xrsp srcp inp 0 sky130_fd_pr__res_high_po_0p35 l=22
xrsn srcn inn 0 sky130_fd_pr__res_high_po_0p35 l=22
xctp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
xctn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
vclock clksrc 0 pulse(0 {vdd} 5n 0.2n 0.2n 124.8n 250n)
xclkbuf clksrc 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_4
xclocked inp inn clkc outp outn vddc 0 sar_comparator
xloadp outp 0 0 vdd vdd nextp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd nextn sky130_fd_sc_hd__buf_2

* test charges
* A 90 ps pulse of differential current into the latch or the integrating nodes, just after
* reset is released, leaves a known voltage on them, as the reset's kT/C noise does.
vshape shape 0 pulse(0 1 5.3n 10p 10p 80p 250n)
vlatchdrive latchdrive 0 0
vintegratingdrive integratingdrive 0 0
blatchkick xclocked.latn xclocked.latp i = v(latchdrive) * v(shape)
bintegratingkick xclocked.intn xclocked.intp i = v(integratingdrive) * v(shape)

* held copy for .noise
* a low source impedance so that the noise is referred to the comparator's own pins
vdiff heldsrc cm dc 0 ac 1
xrhp heldsrc heldp 0 sky130_fd_pr__res_high_po_5p73 l=1
xrhn cm heldn 0 sky130_fd_pr__res_high_po_5p73 l=1
xchp heldp 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
xchn heldn 0 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
vevaluate evalsrc 0 {vdd}
xevalbuf evalsrc 0 0 vdd vdd heldclk sky130_fd_sc_hd__buf_4
xheld heldp heldn heldclk heldoutp heldoutn vddc 0 sar_comparator
xheldloadp heldoutp 0 0 vdd vdd heldnextp sky130_fd_sc_hd__buf_2
xheldloadn heldoutn 0 0 vdd vdd heldnextn sky130_fd_sc_hd__buf_2

* integration operating point
* With the clock held high the only DC solution is the metastable latch with the pair in triode,
* which is not where the decision is made. We hold the integrating nodes at mid-window and the
* latch nodes at ground through inductors, which leave the pair's own noise referred to its input
* unchanged. The hold level below is replaced by the measured mid-window value. Through every
* transient the inductors are made 1 pH, because at 1 H the held latch regenerates against them
* and stops the run.
vhold hold 0 0.3
lholdp xheld.intp hold 1
lholdn xheld.intn hold 1
llatchp xheld.latp 0 1
llatchn xheld.latn 0 1

* copy for the capacitances
* held as above, with a differential test current into either node pair
xcap cm cm heldclk capoutp capoutn vddc 0 sar_comparator
xcaploadp capoutp 0 0 vdd vdd capnextp sky130_fd_sc_hd__buf_2
xcaploadn capoutn 0 0 vdd vdd capnextn sky130_fd_sc_hd__buf_2
lcapholdp xcap.intp hold 1
lcapholdn xcap.intn hold 1
lcaplatchp xcap.latp 0 1
lcaplatchn xcap.latn 0 1
ilatchtest xcap.latn xcap.latp dc 0 ac 1
iintegratingtest xcap.intn xcap.intp dc 0 ac 0

* copy in reset for the input capacitance that the top plate sees
vprobe cm probed dc 0 ac 1
vreset resetsrc 0 0
xresetbuf resetsrc 0 0 vdd vdd resetclk sky130_fd_sc_hd__buf_4
xreset probed cm resetclk resetoutp resetoutn vddc 0 sar_comparator
xresetloadp resetoutp 0 0 vdd vdd resetnextp sky130_fd_sc_hd__buf_2
xresetloadn resetoutn 0 0 vdd vdd resetnextn sky130_fd_sc_hd__buf_2

* integration accuracy, as in the decision testbench
.option reltol=1e-5

.control
set num_threads=1
set holders = ( lholdp lholdn llatchp llatchn lcapholdp lcapholdn lcaplatchp lcaplatchn )
foreach holder $holders
  alter $holder = 1e-12
end

* integration window at zero input
* A 20 ps step limit moved the window by 0.1 ps against 5 ps, and this transient took 1.4 s instead of 4.8 s.
tran 5p 30n 0 20p
let half = v(vdd)[0] / 2
let released = v(vdd)[0] / 10
meas tran start when v(xclocked.clkb) = $&half fall=1
meas tran reset_off when v(xclocked.clkb) = $&released fall=1
meas tran finish when v(xclocked.latp) = 0.05 rise=1
meas tran swing find v(xclocked.intp) at=finish
let window = finish - start
let bandwidth = 1 / (2 * window)
let midwindow = swing / 2
let window_ns = window * 1e9
let temperature = v(absolute)[0]
set temperature = "$&temperature"
alter vhold dc = $&midwindow
foreach holder $holders
  alter $holder = 1
end
alter @vshape[pulse] = [ 0 1 $&reset_off 10p 10p 80p 250n ]
echo "window_ns = $&window_ns"

* pair noise
* A box integration over the window T has a noise bandwidth of 1/(2T). The window runs from the
* tail turning on until the latch nodes leave ground, which leaves out the latch's own gain.
noise v(xheld.intn, xheld.intp) vdiff dec 20 1k $&bandwidth
setplot noise2
set pair = "$&inoise_total"

* capacitances
* At 100 MHz the inductors are open and the device conductances are negligible.
ac lin 1 100meg 100meg
let latch_cap = imag(1 / (v(xcap.latp) - v(xcap.latn))) / (2 * pi * frequency)
let input_cap = abs(imag(i(vprobe))) / (2 * pi * frequency)
set latchcap = "$&latch_cap"
set inputcap = "$&input_cap"
alter ilatchtest ac = 0
alter iintegratingtest ac = 1
ac lin 1 100meg 100meg
let integrating_cap = imag(1 / (v(xcap.intp) - v(xcap.intn))) / (2 * pi * frequency)
set integratingcap = "$&integrating_cap"
foreach holder $holders
  alter $holder = 1e-12
end

* input-referred factors
* Each test charge is set to leave 10 mV across its node pair. It is applied in both directions,
* and half the change of the input offset over 10 mV refers that pair's noise to the input.
save v(cm) v(vddc) v(outp)
op
let reference = v(cm)
set common = "$&reference"
set step = 0.01
let pulse_area = 90e-12
let latch_current = $step * $latchcap / pulse_area
let integrating_current = $step * $integratingcap / pulse_area
set latchcurrent = "$&latch_current"
set integratingcurrent = "$&integrating_current"
set searched = 0
* The search's transients may step by up to 1 ns. Against 0.2 ns that moved noise_mv of the drawn
* comparator by at most 0.1% (ff, tt and ss at vcm 0, ss at 0.8 V) and took a third off the run.
foreach case 1 2 3 4
  let latch_drive = $latchcurrent * (($case = 1) - ($case = 2))
  let integrating_drive = $integratingcurrent * (($case = 3) - ($case = 4))
  alter vlatchdrive dc = $&latch_drive
  alter vintegratingdrive dc = $&integrating_drive
  set low = -0.032
  set high = 0.032
  repeat 14
    let trial = ($low + $high) / 2
    let positive = $common + trial / 2
    let negative = $common - trial / 2
    set trialtext = "$&trial"
    alter vsourcep dc = $&positive
    alter vsourcen dc = $&negative
    tran 20p 50n 0 1n
    let middle = v(vddc)[0] / 2
    let decided = v(outp)[length(time) - 1]
    if decided > middle
      set high = "$trialtext"
    else
      set low = "$trialtext"
    end
    destroy
  end
  let found = ($low + $high) / 2
  if abs(found) < 0.031
    let searched = $searched + 1
    set searched = "$&searched"
  end
  if $case = 1
    set latchraised = "$&found"
  end
  if $case = 2
    set latchlowered = "$&found"
  end
  if $case = 3
    set integratingraised = "$&found"
  end
  if $case = 4
    set integratinglowered = "$&found"
  end
end

* terms and total
let kt = boltz * $temperature
let latch_factor = abs(($latchraised) - ($latchlowered)) / (2 * $step)
let integrating_factor = abs(($integratingraised) - ($integratinglowered)) / (2 * $step)
let noise_latch = latch_factor * sqrt(kt / $latchcap)
let noise_integrating = integrating_factor * sqrt(kt / $integratingcap)
let noise_total = sqrt(($pair)^2 + noise_latch^2 + noise_integrating^2)
let input_cap_ff = $inputcap * 1e15
let latch_cap_ff = $latchcap * 1e15
let integrating_cap_ff = $integratingcap * 1e15
let noise_pair_mv = $pair * 1e3
let noise_latch_mv = noise_latch * 1e3
let noise_integrating_mv = noise_integrating * 1e3
let noise_mv = noise_total * 1e3
echo "input_cap_ff = $&input_cap_ff"
echo "latch_cap_ff = $&latch_cap_ff"
echo "integrating_cap_ff = $&integrating_cap_ff"
echo "latch_factor = $&latch_factor"
echo "integrating_factor = $&integrating_factor"
echo "noise_pair_mv = $&noise_pair_mv"
echo "noise_latch_mv = $&noise_latch_mv"
echo "noise_integrating_mv = $&noise_integrating_mv"

* A search that ends at either limit has not found its offset, so no total is printed.
if $searched = 4
  echo "noise_mv = $&noise_mv"
else
  echo "an offset search reached the end of its range"
end
echo "noise_mv is a .noise estimate of the pair over the integration window plus the reset kT/C of the latch and integrating nodes through their measured factors, not a periodic noise analysis"
quit
.endc

.end
