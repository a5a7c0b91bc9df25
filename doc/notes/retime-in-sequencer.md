# Whole-channel transient too slow

**Failed.** The first whole-channel runs cost about 2 CPU-s per clock cycle at tt, against a budget
of 0.3 (the count bench's first run on the schematic took 10 minutes for 290 cycles), so the 1015-cycle channel bench took over half an hour at one corner.

**Cause.** About 810 MOSFETs are evaluated at every Newton iteration, some 800 iterations a cycle.
The retime cell's four kit flip-flops alone were 104 of them, the IDAC steering cells carried an
extra inverter each, and ngspice's default sparse solver and full device evaluation were in use.

**Fix, so far.** The sequencer retimes RST_INT, FB_EN and FB_SRC to the CLK falling edge in its
RTL, so the retime cell keeps one flip-flop, for the comparator's decision. Each IDAC steering cell
drives its output gate from its dump gate and lost an inverter. The configuration runs ngspice
with KLU and device bypass. Loosening the tolerances was tried and dropped (see
`latch-flips-loose-tolerances.md`). What remains is listed in the README under Cost.
