# Retimed decisions that changed between clock edges

**Failed.** With `abstol=1e-11 chgtol=1e-13 vntol=1e-5` added to speed up the channel benches,
the count bench's sequencer counted 191 ones while the feedback actually applied held 193. The
retiming flop's output BIT changed at a few CLK rising edges, where its clock PHI2 has no rising
edge, and stayed there.

**Cause.** Numerical, not the circuit. Across a 0.35 ns step at the clock edge, the solver took the
flop's latch into its other stable state. The same bench with ngspice's default tolerances, with
or without device bypass, shows no such edge (checked on the BIT waveform of the schematic's 290-cycle count
run at tt: every change of BIT follows a CLK fall).

**Fix.** The configuration keeps the default tolerances and uses only `klu bypass=1`. A second
change made on the way, two buffers that delay PHI1 until PHI2 has fallen, stays: it keeps the
comparator's outputs still while the flop's clock falls, and it did not cure this failure by
itself.

**Later.** Device bypass made the flips much more frequent, but the longer steps alone still
cause them. Without bypass and with xtrtol = 7, the count bench's decisions all changed at CLK
falls, yet the wake bench with the extracted IDAC array at tt had BIT change at a CLK rise 3 times
in 180 cycles (2 to 5 times at xtrtol = 3, 4 and 5, none at 2), and the count bench at tt changed
4 times at xtrtol = 2. The transients now run without bypass at ngspice's trtol of 1 (see
`simulation-cost.md`), and the count, channel and wake posts void any run whose retimed decision
changes away from a CLK fall.

**Cause found later.** Every such flip fell on a CLK rising edge whose breakpoint ngspice's PULSE
source had missed, where the solver's first step was some 450 ps long. The benches' clock now
lists every edge in a PWL source, and the transients run at `xtrtol=7` with no flip at tt
(`clock-edge-breakpoints.md`).
