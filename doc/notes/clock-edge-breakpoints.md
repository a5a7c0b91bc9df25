# Clock edges without breakpoints

**Failed.** With ngspice's trtol above 1 (`xtrtol` 2 to 7), the comparator's output latch and the
retiming flop changed state at a few CLK rising edges while both were holding, so the count, channel
and wake posts voided the run (`latch-flips-loose-tolerances.md`). Gear integration did the same
(`simulation-cost.md`). The crossings record of commit 4016261, at trtol = 1, then had BIT change at
the CLK rise at 68 us of the wake bench at x_ff_cold_high.

**Cause.** ngspice 45's PULSE source misses the breakpoints of some of its edges. A deck with only
the benches' clock source (PULSE, 1 ns edges, 1 us period) driving an RC, run for 300 us with a 50
ns maximum step, took its first step after 30 of the 598 edges at 448 ps instead of at most 100 ps
(a tenth of the edge), all of them rising edges: 35, 37, 40, 42, 45, 47, 52, 54, 57, 59, 62, 68, 73,
78, 83, 88, 93, 107, 112, 117, 122, 125, 154, 164, 174, 184, 213, 223, 233 and 243 us. A PWL source
with a repeat (`r=0`) in its place missed 35 edges, nearly the same ones. Every flip seen fell on
one of these edges: 42 us (count, Gear at xtrtol = 3), 59 us (wake, Gear at xtrtol = 7), 68 us (wake
at x_ff_cold_high, trtol = 1), 78 us (count, Gear at xtrtol = 7), 88 us (wake with the repeating PWL
clock, xtrtol = 7) and 122 us (wake, Gear at xtrtol = 3). A copy of the wake deck with every node
saved (repeating PWL clock, xtrtol = 7) shows the step at 88 us: 455 ps long, from CLK at 0 to 0.82
V, and in that one step the comparator's Q went from 0.00 to 1.63 V and BIT from 0.02 to 1.78 V
while PHI1 was still low and PHI2 still high. At the edges that kept their breakpoints the same
deck's first step was 2 ps (that clock had a corner 20 ps into each edge). With trtol = 1 the
truncation error usually kept those long steps short enough; with larger tolerances nothing did.

**Fix.** `benches/clock.py` writes the clock as one PWL source that lists every corner of 2000
cycles without a repeat, the same waveform as the PULSE source, and `make` builds it into
`build/bench/clock.spice`, which the harness includes. The same RC deck with that source over 1000
us took its first step at every one of the 1998 edges within 100 ps, and the source adds nothing
measurable to the run time. The transients then run at `xtrtol=7`, ngspice's own trtol, with device
bypass still off, and the posts still void any run whose retimed decision changes away from a CLK
fall.

**Then the fast corner.** With the edges listed and `xtrtol=7`, the crossings record (commit
1149e04) had BIT change at CLK rises 3 times in the wake bench at ff with -40 C and 1.98 V, first at
22.0007 us: the steps across that edge were 0.10, 0.20, 0.21 and 0.24 ns, and BIT went from 0 to
0.69 V and then 1.98 V within two of them, inside the CLK ramp. The clock now has corners at 0.1 and
0.3 ns into each edge, on its line, and one 1 ns after its end; after each, ngspice's first step is at
most a tenth of the time to the next corner, 10, 20, 70 and 100 ps, while the clock generator, the
comparator and the flop switch. The same wake bench at that corner (`signoff sim
benches/crossings.toml wake --corner x_ff_cold_high`, three runs at once beside other work) read a
wake-up of 18.999 us with no flip, for 252 CPU-s against 296 CPU-s for the voided run with the
edge-only clock; corners at nine instants in each edge gave the same figures for 277 CPU-s.

**Figures unchanged.** Each transient bench at tt with the extracted array, at trtol = 1 (`klu
bypass=0`) and at `klu bypass=0 xtrtol=7`, both with the edge-by-edge clock before the corners
inside each edge were added (`signoff sim` of a copy of the configuration on commit 8168ae4 with
that clock, up to 16 runs at once on the 8 cores, so the CPU times are loaded ones), and the CI run
of 0f7fdc1, which has the final clock and `xtrtol=7` (`.ci/run` on a clean clone, nothing else
running; its power-down bench runs at ff_hot only):

| bench | figure | trtol = 1 | xtrtol = 7 | CI run of 0f7fdc1 |
|---|---|---|---|---|
| count | applied ones / sequencer count | 192 / 192 | 192 / 192 | 192 / 192 |
| count | source / sink current | 1.9984 / 1.9998 uA | 1.9984 / 1.9998 uA | 1.9984 / 1.9998 uA |
| count | CPU-s | 783 | 334 | |
| calib | code at 10 k / 100 k / 320 kOhm | 146 / 50 / 16 | 146 / 50 / 16 | 146 / 50 / 16 |
| calib | residual at 10 k / 100 k / 320 kOhm | 15.62 / 22.217 / 29.126 nA | 15.61 / 22.201 / 29.085 nA | 15.60 / 22.184 / 29.108 nA |
| calib | SNS_BOT at a step's start, largest | 16.820 / 45.717 / 81.446 mV | 16.818 / 45.717 / 81.443 mV | 16.808 / 45.708 / 81.433 mV |
| calib | every step's code and decision | | the same | |
| calib | CPU-s, three runs | 1695 | 719 | |
| wake | wake-up / settled / reset release | 19.999 / 18.999 / 17.501 us | 19.999 / 18.999 / 17.501 us | 19.999 / 18.999 / 17.501 us |
| wake | CPU-s | 386 | 183 | |
| supply | supply current less sensor and IDAC | 35.329 uA | 35.342 uA | 35.336 uA |
| supply | CPU-s | 184 | 82 | |
| pdown | power-down current | 0.00059 uA | 0.00068 uA | |
| channel | code / counts / count error | 146 / 129, 233 / 0.021 | 146 / 130, 233 / 1.036 | 146 / 129, 233 / 0.021 |
| channel | measured resistance change | -10.006 % | -9.910 % | -10.006 % |
| channel | IDAC wander / decision-following IDAC and SNS_TOP | 6.42 nA / -1.44 nA, -847 uV | 6.43 nA / -1.43 nA, -841 uV | 6.39 nA / -1.44 nA, -847 uV |
| channel | CPU-s a cycle | 1.83 | 1.02 | 0.78 |

Every calibrated code is the same in all three, and every step's decision in the first two. With the
edge-only clock at `xtrtol=7` the channel's first conversion counted one more, 130 against 129,
which moved its count error from 0.02 to 1.04 counts, one count being the conversion's resolution;
with the corners inside each edge it counts 129 again, and its other figures lie within 0.03 nA and
0.2 uV of the reference's. The residuals move by at most 0.04 nA against a limit of 100 nA, the
supply current by 0.013 uA, and the power-down current, a leakage of under a nanoampere, by 0.09 nA
against a limit of 1 uA. The CI run of 7b0be01, with the PULSE clock at trtol = 1, read the same
codes and counts at tt.

## Edges after 100 us

**Failed.** `benches/clock.py` wrote each corner's time with Python's `%g`, six significant
digits in ns. From 100 us on, the corners 0.1 and 0.3 ns into an edge were written at the edge's
own time (`100000n 0 100000n {vddd*0.1} 100000n {vddd*0.3} 100001n {vddd}`), so every later edge
began with a step to 30 % of VDDD and lost the breakpoints that bound the solver's first steps;
from 1 ms on, every edge would have been a step. Most of the calib, count and channel runs lie
after 100 us. Found from ngspice's warnings of non-increasing PWL points in the comparator deck's
longer ramp; no count, code or decision had shown it.

**Fix.** Times are written to 0.1 ns without an exponent, and a test checks that the corners of an
edge near 2 ms come out distinct and in order. The count bench at tt, run by hand one after the
other on this machine with nothing else running, took 330 CPU-s with the old clock (deck of commit
c5d6a89) and 374 CPU-s with the mended one (`signoff sim ... count --corner tt -j 1`), 13 % more,
and counted 192 in both. The same old deck had taken 208 CPU-s two hours earlier on the same
machine, so single timings here move by more than that difference between hours.
