# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept.

## Logic and co-simulation

**The co-simulation hung at the first clock edge after reset.** ngspice's Icarus shim builds its
bit mask as `1 << (bits - 1)` in 32-bit arithmetic, so on a port wider than 32 bits it loops for
ever once a bit above the mask changes. Our single 36-bit output vector did that as soon as the
logic left reset. The wrapper now has one 24-bit control vector and one 12-bit data vector, in the
same bit order, so the netlist did not change.

**The first conversion after reset came out with dv high.** The publish that happens on leaving
reset used up the one-shot flag, so the first real conversion was flagged valid. A two-count
warm-up keeps dv low for that publish and for the first conversion.

## Comparator

**.noise at the plain clkc-high operating point read several mV.** The only DC solution there is
the metastable latch with the input pair in triode. The noise bench holds the integrating nodes at
mid-window and the latch nodes at ground through inductors, in the bench only.

**1e6 H hold inductors stopped the transient with "timestep too small".** 1 H leaves the pair's
input-referred noise unchanged and runs.

**0.5 mV decisions came out wrong at tt.** With a 0.5 ns step ceiling, and even with 20 ps steps at
the default reltol, a 0.05 mV input resolved the wrong way. The decision bench runs at reltol 1e-5
with a 0.2 ns ceiling, where 0.05 mV resolves correctly.

**Standard-Vt latch pfets let the latch's own mismatch decide at vcm 0.** The tail sits only about
0.65 V above the inputs there, so the integrating nodes reached the tail before the latch took
over. Four of six mismatch samples hit the end of the offset search. lvt latch pfets at W = 2 um
bound the offset and cut its drift with vcm to at most 8.4 mV.

**The input pair's shared diffusion was the drain.** That put junction area on the tail and cost
energy. The shared diffusion is now the source.

**The noise bench's source impedance raised the referred noise above 100 MHz.** About 460 ohm in
front of 0.6 pF did it. The bench now uses about 130 ohm.
