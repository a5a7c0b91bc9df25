# Whole-channel transient cost

**Failed.** The channel bench cost 0.89 to 1.2 CPU-s per clock cycle at tt against a budget of 0.3,
and `make test` took 175 CPU-minutes against 75.

**Cause.** Three things, measured with `rusage all` and `inventory` added at the end of the wake
deck's control block (75 cycles at tt, schematic, run by hand from signoff's run folder). The
timepoints include the rejected ones.

| run | MOSFETs | timepoints a cycle | iterations a cycle | ms an iteration | CPU-s |
|---|---|---|---|---|---|
| first cut, `klu bypass=1` | 655 | 179 | 839 | 1.52 | 95.5 |
| single-PMOS VDAC tree | 593 | 180 | 841 | 1.23 | 77.5 |
| and the new IDAC decoder | 541 | 180 | 840 | 1.38 | 87.0 |
| and `xtrtol=7` | 541 | 68 | 340 | 1.39 | 35.5 |
| and `bypass=0` (the configuration) | 541 | 68 | 341 | 1.71 | 43.4 |

The machine ran other workers' simulations at the same time (a load of 8 to 14 on 8 cores), so the
milliseconds an iteration scatter by about 15 % between runs; the timepoint and iteration counts
do not.

- ngspice cuts trtol from 7 to 1 in any deck that holds an XSPICE instance (it prints "Reducing
  trtol to 1 for xspice 'A' devices"). The sequencer's bridges are such instances, so every
  transient bench ran at trtol = 1, which is why setting `trtol` changed nothing. One adc_bridge on
  static inputs, with no d_cosim and no dac_bridge, is enough to raise the wake deck from 68 to
  178 timepoints a cycle. `xtrtol` is the option that ngspice reads instead.
- The VDAC tree and the IDAC decoder are static but were evaluated at every iteration. Device
  bypass did not skip them, and the selected tap of the tree moves with every kick of SNS_TOP.
- Each clock edge costs about 25 timepoints: the edge itself, the gates behind it, and the climb
  back to the 50 ns maximum step, at most doubling each step.

**Fix.**

- The configuration runs the transients with `xtrtol=7`, ngspice's own trtol for analog decks.
- Device bypass is off. With `xtrtol` at 2, 3 or 7 and bypass on, the count bench's retiming flop
  changed state at CLK rising edges (2, 1 and 6 times in 256 cycles), with the comparator's output
  latch flipping in the same 0.41 ns step while its inputs held it. With bypass off and
  `xtrtol=7`, no decision changes anywhere but at a CLK fall, and the sequencer's count equals the
  applied feedback's (192 and 192).
- The VDAC tree uses one PMOS a branch. The selected path always sits at VREF and carries no
  current, and a PMOS with its gate at VSSA has 0.9 V of drive at every supply, where the NMOS of a
  transmission gate has only 0.72 V at 1.62 V.
- The IDAC decoder makes each thermometer line with one inverting gate from four two-bit terms
  (84 transistors in place of 136), and segment 7 takes D7 directly.
- The IDAC bench solves 31 codes, the sixteen upper-nibble codes and the fifteen lower-nibble
  codes, and builds the other 225 from them. Every cell sinks its own current into the held
  output and steers it to OUT or VDDA, so a code's current is the sum of its two nibbles' less code
  0's.

**Figures unchanged.** Each bench at tt on the schematic, on the new netlists, with the first
cut's configuration (`klu bypass=1`, so trtol = 1), with a reference that only drops bypass (trtol
= 1), and with the new configuration:

| bench | figure | `klu bypass=1` | reference | `klu bypass=0 xtrtol=7` |
|---|---|---|---|---|
| count | applied ones / sequencer count | 192 / 192 | | 192 / 192 |
| calib, 10 kOhm | calibrated code / residual | 147 / 50.9 nA | 146 / 14.91 nA | 146 / 14.89 nA |
| channel | calibrated code | 147 | 146 | 146 |
| channel | first and second count | 123 / 227 | 130 / 233 | 129 / 232 |
| channel | count error / resistance change | 0.03 / -10.00 % | 1.033 / -9.91 % | 1.037 / -9.92 % |
| channel | CPU-s a cycle | 0.754 | 1.196 | 0.461 |
| wake | PD falling to the first valid decision | | | 18.0 us |

The new configuration lands within one count and 0.02 nA of the reference, and the first cut's CI
run (code 146, counts 130 and 233, error 1.03) agrees with both. Bypass is what moved the other
column: it chose code 147 and changed the residual by 36 nA. The old netlists with the new
configuration give code 146 and 15.13 nA, so the new VDAC tree and decoder change the residual by
0.24 nA. The wake bench's 49 us of the first cut was bypass too; without it the same bench reads
18.0 us.

At the other corners the new configuration gives, for count, 192 / 192 at ss_cold and at ff_hot
with no decision off a CLK fall, and for the channel code 146, counts 129 and 232, error 1.17
counts at ss_cold (0.587 CPU-s a cycle) and code 147, counts 127 and 231, error 0.17 counts at
ff_hot (0.546 CPU-s a cycle). The first cut's CI run, with bypass, read errors of 0.19 and 1.20
there, so the corner errors moved within the limit of 3 counts; no run without bypass at trtol = 1
was made at these corners.

The VDAC bench with the single-PMOS tree reads 1.402 V at code 31 and 0.902 V at code 0 as
before, and its worst phase margin over the three corners and both sensors is 63.7 deg (62.8
with the transmission gates).

The IDAC bench at tt over three mismatch samples gives every code's current within 0.38 nA of the
full 256-code sweep (0.004 LSB), DNL 0.2374 against 0.23745 LSB and INL 0.27277 against 0.27282
LSB, for 4.7 CPU-s a sample instead of 31.4.

**Open.** The channel bench costs 0.461 CPU-s a cycle (run `channel --corner tt` of the committed
configuration, with a load of 5 to 7 on the 8 cores), against 0.3. Without bypass every static
device is evaluated at every iteration, and 541 MOSFETs are left. The largest static groups are
the nineteen IDAC steering cells (114), the IDAC decoder (84), the VDAC tree and its inverters
(73) and the core's line buffers (56). Decoding the thermometer lines in the sequencer would
remove the decoder but needs 37 output bits in d_cosim and eleven more core ports. Each clock edge
still costs about 25 timepoints, most of them the climb from the edge back to the 50 ns maximum
step.

**Later, with the extracted array.** The wake bench at tt with the extracted IDAC array and
xtrtol = 7 read a wake-up of 122 us, because BIT changed at a CLK rise 3 times and the feedback
pattern then broke its period. The same deck at xtrtol = 2, 3, 4 and 5 (`signoff sim` of a copy of
the configuration, four runs at once) read 19.0, 176, 65 and 75 us, with 0, 5, 2 and 3 such
changes. xtrtol = 2 was then tried in CI (a clean clone of f5a7db9, stopped before its end): its
count bench at tt had the sink's steering line change 4 times at a CLK rise. So the transients are
back at ngspice's own trtol of 1 for XSPICE decks, as in the first cut, and the count, channel and
wake posts void a run in which a retimed decision changes away from a CLK fall. The CI run quoted
in the README gives each bench's cost at this setting. A copy of the
xtrtol = 7 run with the clock and latch nodes saved showed where it happens: in the first step of
a CLK rise, 0.34 ns long with CLK at 0.61 V, the comparator's output latch (held, with PHI1 still
low) and the retiming flop (PHI2 still high) both took their other state. Two more buffers before
PHI1, tried on a copy, did not stop it, so it is the solver's step across the edge, not a race
between the phases.

**Later, Gear integration.** If the flips at CLK rises came from the trapezoidal rule's ringing,
Gear integration would stop them and let the steps grow. It does not. `signoff sim` of a copy of
the configuration with `klu bypass=0 method=gear xtrtol=7`, and with `xtrtol=3`, on commit
8168ae4 at tt with the extracted array (five runs at once on the 8 cores):

| bench | options | retimed decision away from a CLK fall | CPU-s |
|---|---|---|---|
| count | `klu bypass=0` (the configuration) | stopped at 637 CPU-s, unfinished | |
| count | `method=gear xtrtol=7` | the sink's steering line, 2 times, first at 78 us | 527 |
| count | `method=gear xtrtol=3` | the sink's steering line, 8 times, first at 42 us | 602 |
| wake | `method=gear xtrtol=7` | BIT, 3 times, first at 59 us | 305 |
| wake | `method=gear xtrtol=3` | BIT, once, at 122 us | 334 |

Every Gear run was voided by its post, and even where it finished its cost was within a fifth of
the configuration's, because Gear's steps cost more. The transients stay on the trapezoidal rule
at trtol = 1.

**Later, the clock's breakpoints.** The flips at larger steps came from clock edges whose
breakpoints the PULSE source missed (`clock-edge-breakpoints.md`). With the clock listed edge by
edge, the transients run at `xtrtol=7` again; at tt the count bench took 334 CPU-s against 783 at
trtol = 1, and the three calib runs 719 against 1695, with every count, code and decision the same.

**Later, the largest step.** The transient benches' largest step became a parameter, `tmax`, set
in the harness (commit 0469516), and the block simulations of the channel bench's model take the
same value. Every transient bench at tt was run at 50, 100 and 200 ns (`signoff sim
signoff/colmox.toml BENCH --corner tt -j 1` for channel, calib, count, wake, pdown and supply, on
copies of commit d0382d8 that differ only in that value, on the schematics with the array extracted
less its dummy fingers, with other simulations on the machine):

| bench | figure | 50 ns | 100 ns | 200 ns |
|---|---|---|---|---|
| calib | codes at 10 k / 100 k / 320 kOhm | 146 / 50 / 16 | 146 / 50 / 16 | 146 / 50 / 16 |
| calib | residual at 10 k / 100 k / 320 kOhm | 15.59 / 22.179 / 29.121 nA | 15.59 / 22.188 / 29.122 nA | 15.59 / 22.173 / 29.12 nA |
| calib | every step's code and decision, 24 in all | | the same | the same |
| calib | smallest step-end SNS_BOT, 320 kOhm step 4 | -0.0214 mV | -0.0437 mV | -0.0036 mV |
| channel | code / counts / model's code and counts | 146 / 129, 233 / 146, 130, 233 | the same | the same |
| channel | count error / resistance change | 0.020945 / -10.006 % | the same | the same |
| channel | INT range | 0.78472 to 1.00595 V | 0.78471 to 1.00612 V | 0.78468 to 1.00596 V |
| channel | IDAC wander | 6.390 nA | 6.396 nA | 6.403 nA |
| channel | decision-following IDAC / SNS_TOP, channel run | -1.4439 nA / -847.43 uV | -1.4437 nA / -847.43 uV | -1.4449 nA / -847.30 uV |
| channel | the model's block simulations: decision-following IDAC / SNS_TOP | -4.978 nA / -1535.3 uV | -4.972 nA / -1536.1 uV | -4.975 nA / -1538.1 uV |
| count | ones / sequencer count / source / sink | 192 / 192 / 1.99838 / 1.99984 uA | the same | the same |
| count | XP / XN move | 6.6839 / 6.2978 mV | 6.6886 / 6.2977 mV | 6.6863 / 6.2935 mV |
| wake | wake-up / settled / reset release | 19.999 / 18.999 / 17.5014 us | the same | the same |
| pdown | current | 0.000654 uA | 0.000654 uA | 0.000654 uA |
| supply | current less sensor and IDAC | 35.3355 uA | the same | the same |

Every other parameter of the model's block simulations was the same to the printed digit. The
channel's CPU-s a cycle (1.44, 1.70 and 1.61) were taken under different loads and say nothing
of the step. The wake deck of each run, rerun by hand with `rusage all` (the three at once), took
85154, 81009 and 79793 transient iterations over 17411, 15976 and 15556 timepoints, 310, 294 and
294 CPU-s: 200 ns saves about 6 % of the iterations, since most timepoints are still the clock
edges' and the climbs after them. Only tt was compared this way.

**Failed at ss_cold.** With the step at 200 ns in the harness and in the model's block
simulations, the CI run of 57240fd (a clean clone with an empty HOME) voided the wake bench at
ss_cold: its post found BIT changing once away from a CLK fall, at 8.414 us, in the wake-up hold,
so the rows wakeup and reset_release had no value there and the macro's sign-off failed. Every
other row passed at every corner in that run; the channel, calib and count posts found no such
change.

**Cause.** Not read off the waveform. The likeliest cause is the failure that the clock's listed
edges had mended at 50 ns (the clock-edge note): a long step over a CLK edge lets the comparator's
latch or the retiming flop take its other state.

**Fix.** The step is back at 50 ns in the harness and in the model's block simulations; 100 ns
was not tried at ss_cold or ff_hot. The saving was 6 % of the iterations at most.

**Still open, after the cuts of the channel's agreement, the calibration step and the dummy
fingers.** The CI run of 7652246 took 192.5 CPU-minutes and 34.5 minutes on this machine's 8
cores, against the 110 CPU-minutes and 25 minutes aimed at. The CI of 24a46d0, from before these
cuts, took 290.4 CPU-minutes and 47.9 minutes on the same machine the same day, where its own CI
run had taken 166 and 29.6 on another day: this machine ran the same work about 1.7 times slower,
and the cuts saved 34 % of the CPU time and 28 % of the wall time on it. The channel bench's
transistor run (1.40 to 1.59 CPU-s a cycle over about 760 cycles a corner) is the longest run and
sets the wall time; the budget stays in `signoff/pending`.
