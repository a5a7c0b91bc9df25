# colmox

colmox is a baseline-cancelling readout macro for one metal-oxide gas sensor, in SKY130 on 1.8 V
devices. A 5-bit VDAC sets the sensor's top node between 0.9 and 1.4 V, a calibrated 8-bit IDAC
sinks the sensor's baseline current at the integrator's 0.9 V virtual ground, and a first-order
incremental current-mode delta-sigma converter counts what is left: plus or minus 2 uA full scale,
15.6 nA a count in 256 cycles and 1 nA a count in 4096 cycles at 1 MHz. A SystemVerilog sequencer
runs the IDAC's binary calibration search and then the count.

Every analog block is transistors, the sequencer's RTL runs inside ngspice, and the channel
calibrates and converts at all three corners. The IDAC's unit array is drawn in Magic and every
bench simulates its extracted netlist (capacitance only); the other blocks are schematics with
estimated wire loads. A Python model of the channel's errors and noise takes its parameters from
block simulations at each corner and agrees with the transistors' counts, and the sequencer has
its own self-checking bench, reset test and OpenROAD flow. The datasheet, `doc/datasheet.md`,
gives every row at every corner with its view, and the curves.

```
 VREF ─┬──────────────────────┬────────────────────────────────┐
       │  vdac_string         │            C_int 20 pF         │
VCODE ─┤  + vdac_buffer ── SNS_TOP ─[sensor]─ SNS_BOT ─┬─┤├─┬── INT ─► comparator ─► retime ─► BIT
       │                                        │      └ ota ┘ (+ in VREF)  phi1 CLK↑     phi2 CLK↓  │
       │                          IDAC sinks I_idac    fbdac ±2 uA ◄── BIT, FB_EN, FB_SRC           │
IBIAS ─► ref_mirror 1:4 ─► VGN ─► bias copies   ▲                                                 ▼
         for fbdac, ota, vdac_buffer            └─ IDAC code, RST_INT, BOOST ◄─ colmox_seq (RTL) ◄─ START MODE LEN ICODE PD RST_N
                                                                                     └─► DONE COUNT CAL
```

## Results

Every figure below comes from the CI run of 7cf545c (`.ci/run` on a clean clone with an empty
HOME), which ended in SIGNOFF PASS for the drawn array and for the macro. The transistor rows run
on schematics with junction areas and estimated wire loads, with the IDAC unit array extracted
from its layout (capacitance only) in every bench that holds it. The model rows run the Python
model on parameters from block simulations at the same corner in the same run. The datasheet
(`doc/datasheet.md`) lists every row at every corner; what is still open stands in
`signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| residual after calibration, 10 k / 100 k / 320 kOhm | at most 100 nA | 16.7 / 22.7 / 28.9 nA | 11.8 / 42.7 / 22.7 nA | 26.9 / 20.2 / 29.4 nA | transistors |
| 256-cycle ones count, 1.000 uA in, IDAC off | 192 +/- 1 at tt, +/- 2 at every corner | 192 | 191 | 191 | transistors |
| whole channel, error of the count difference for a -10 % step at 10 kOhm | at most 2 at tt, 3 at every corner | 1.03 | 0.22 | 0.23 | transistors |
| model against transistors, the larger difference of the two 256-cycle counts at 10 kOhm before and after a -10 % step, on the channel bench's own run and its calibrated code | at most 2 counts apart | 0 (130, 233) | 1 (model 126, 230 against 127, 231) | 0 (131, 235) | model and transistors |
| IDAC DNL / INL, 20 mismatch samples, in the macro's IDAC bench | at most 0.5 / 1 LSB | 0.34 / 0.62 LSB | | | array extracted |
| array DNL / INL, the array alone, 20 mismatch samples | at most 0.5 / 1 LSB | 0.40 / 0.56 LSB | | | extracted array, DRC clean and LVS match |
| feedback DAC source and sink over 20 mismatch samples (project's own rows) | 1.96 to 2.04 uA | 1.9761 to 2.0169 / 1.9727 to 2.0224 uA | | | transistors |
| integrator amplifier DC gain | at least 60 dB | 83.1 dB | 83.3 dB | 81.7 dB | schematic |
| integrator loop phase margin, upper crossing | at least 55 deg | 131 deg | 120 deg | 142 deg | schematic |
| VDAC buffer phase margin, 10 k / 320 kOhm | at least 45 deg | 82 / 67 deg | 78 / 70 deg | 80 / 63 deg | schematic |
| wake-up, PD falling to the first valid decision | at most 20 us | 11.999 us | 11.999 us | 11.999 us | transistors |
| power-down current, CLK running | at most 1 uA at ff_hot | | | 0.0100 uA | transistors |
| supply current less sensor and IDAC, converting | at most 80 uA at tt | 50.3 uA | | | transistors |
| sequencer bench: failures, checks; reset test: unknown outputs | 0; at least 1; 0 | 0; 377; 0 | | | RTL in Icarus |
| sequencer flow: route violations, worst setup / hold slack (slow and fast, 5 % derate, 1000 ns) | 0; at least 0 ns | 0; 297.5 / 0.209 ns | | | OpenROAD flow, sky130hd |
| input-referred noise, 4096 cycles at 100 kOhm (stretch, estimate from .noise) | below 0.5 nA | 0.367 nA | 0.384 nA | 0.361 nA | transistors, .noise |
| resistance error, 10 k to 320 kOhm, 0.1 to 10 % change (stretch) | within 0.1 % | 0.114 % | 0.129 % | 0.133 % | model |
| CI cost on 8 cores, against the CI of a5cd2e1 on the same machine; the channel bench's CPU-s a clock cycle | as a5cd2e1's CI after this addition, 1.75 times CPU and 1.45 times wall with the later work in; 0.3 CPU-s a cycle | 81.2 CPU-minutes and 16.5 minutes (CI of 05e7cfe), 1.05 and 1.02 times a5cd2e1's 77.4 and 16.1 run straight after; 0.74 CPU-s a cycle (CI run of 7cf545c) | 0.78 CPU-s a cycle | 0.70 CPU-s a cycle | `.ci/run` and the channel bench; the cycle figure missed, in `signoff/pending` |

Rows of the project's own hold too: the feedback DAC's source and sink currents within 0.3 % of
2 uA at tt and 0.8 % at every corner (2.0008 and 1.9997 uA at tt, 1.9953 uA at ss_cold at the
least), the IDAC's cycle-mean wander in the channel (0.91 nA at tt against 10 nA), the reset's
opening 11.5 us after PD falls (against 12 us), the wake-up within 15 us (11.999 us at every
corner), SNS_TOP at most 8.8, 16.5 and 9.9 mV below its settled level after PD falls (against
20 mV), and a START in power-down or during the wake-up hold in the RTL. The feedback DAC's
source and sink over 20 mismatch samples stay within 2 % of 2 uA since the IDAC reference grew
from 10 to 40 unit fingers, fed 4 uA by a cascoded 1:4 mirror of IBIAS
(`doc/notes/idac-reference-growth.md`). The reference's common part of both went from 0.81 % to
about 0.45 % sigma (0.41 % from its fingers and 0.17 % from the mirror), for 8 uA more supply.

In the channel bench at tt the calibration chose code 146 and the first conversion began at 218.5
us, the two conversions counted 130 and 233, INT stayed between 0.78 and 1.01 V, and the measured
resistance change was -9.91 % for a -10 % step (one count of the first conversion is 0.6 % of the
difference). The channel bench also holds the model to its own run: at that code the model counted
130 and 233 as well, and the model's own calibration chose 146 too (147 and 146 at ss_cold and at
ff_hot, as the transistors did). In the model at tt a count of a 4096-cycle conversion is 0.977
nA, the noise drawn from the .noise density gives 0.39 nA rms over a conversion at 100 kOhm, and
the dynamic range over that and the quantisation is 72.4 dB. The parts of SNS_TOP and of the IDAC
current that follow the decision move with the integrator's current and cancel over a conversion
(`doc/notes/model-follow-parts.md`). The largest noise contributors at tt are the reference's 30
copy fingers beside the array (0.179 nA, one device in the schematic), the VDAC buffer's input
pair (0.145 nA each) and single fingers of the IDAC array (0.105 nA each, which the extraction
names by number only). The wake-up reads 11.999 us at every corner: the reset opens 11.5 us after
PD falls, and the currents and SNS_TOP are settled 8 to 11 us after it.

## Getting started

Two commands, from a fresh clone on a machine with the tools below:

| command | what it does |
|---|---|
| `make run` | installs the Python packages, builds the netlists and the sequencer's d_cosim library, and runs the channel bench at tt: the calibrated code, both counts and the measured resistance change, with the model's code and counts beside them |
| `make test` | the same set-up (the array drawn by Magic included), the unit tests, then `signoff run` on the drawn array's configuration and on the macro's: every bench at every corner. CI runs this through `.ci/run` |

After `make test`, `make datasheet-plots` draws the datasheet's curves from `build/signoff`,
and `python3 doc/table.py --label "..."` writes its table of results from the same run. `make flow`
runs the sequencer's OpenROAD flow alone.

`make mismatch` and `make crossings` run the records kept outside CI (`doc/mismatch.md`,
`doc/crossings.md`), both on the schematics with the IDAC array extracted, and both were made on
commit 6d78723, the circuit of the CI run of 7cf545c. Over the mismatch record's 20 samples at tt
the calibration chose codes 143 to 150 at 10 kOhm with residuals of 3.0 to 33.1 nA, and code 16
(15 in two samples) at 320 kOhm with 1.2 to 75.3 nA, all within 100 nA. The 256-cycle count of
1.000 uA read 191 to 193, within the 190 to 194 budget on every sample. The fbdac bench read
sources of 1.9761 to 2.0169 uA and sinks of 1.9727 to 2.0224 uA, every sample within the 2 %
rows. The channel over five samples chose codes 144 to 150 and missed the ideal count difference of
the -10 % step by 0.31 to 1.38 counts, and the model on each of the 20 samples' block parameters
counted 191 to 193 and missed the step by 0.04 to 2.36 counts. The comparator's block deck reads
offsets to +-22 mV with a coarse and a fine ramp (doc/notes/comparator-offset-range.md), and over
the record's 20 samples it read -10.8 to 7.3 mV. At the five crossings of the specification's
ranges every block's shortest bench holds its rows: the wake-up reads 11.999 us at all five, the
reset opens at 11.50 us, SNS_TOP goes at most 17.6 mV below its level, the counts read 191 and
192, and the IDAC's DNL and INL stay within 0.40 and 0.72 LSB over 20 samples at each crossing.

Tools the project needs, all on the PATH: `signoff` (the project's sign-off), ngspice 45 with
XSPICE and `vlnggen`, xschem, Magic, Verilator, Icarus Verilog, OpenROAD and Yosys with
OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` when unset), GNU make, Python 3 (NumPy,
pytest and matplotlib are installed by `make setup`), and the sky130A kit under `$PDK_ROOT`. The
array's plot uses KLayout's Python module through `$PYTHON_EXE`.

`signoff` judges every row of the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

## Operation

IBIAS enters a long NMOS stack in `colmox_ref_mirror`, and a 1:4 copy of it feeds 4 uA into
the IDAC's reference, 40 unit fingers (the array's 10 and 30 beside it), whose gate line VGN
every other bias copies. IBIAS keeps flowing into its stack in power-down, from the bench's
supply, while the 4 uA leg is switched off and its PMOS gate held at VDDA.

BOOST is armed in power-down and the bias cell gates it with PDB, so as soon as PD falls it
charges the IDAC gate line and the four cascode lines. A short diode switched in with it takes
the boost current as VGN nears its level, so the line settles the last few millivolts from below
on IBIAS alone, and BOOST ends 2 cycles into the hold. The sequencer holds the integrator in
reset for 7 cycles after PD is synchronised. A START edge that comes in power-down or during this
hold is kept: it clears DONE at once, puts its first IDAC code on the IDAC within three cycles
(ICODE in modes 1 and 3, code 128 in modes 0 and 2), and its measurement begins when the hold
ends, with one reset cycle of its own. So the reset opens 10.5 to 11.5 us after PD falls,
whatever the phase of PD against CLK. In power-down the VDAC buffer's output gate is held at
VREF, so SNS_TOP waits at VDDA and the buffer comes down onto its level from above instead of
letting the string pull SNS_TOP below VREF (doc/notes/wake-start-path.md).

A calibration is a binary search, MSB first. Each step resets the integrator for 3 cycles,
then integrates for 40 cycles, the first of them with the feedback DAC forced to source 2 uA.
The bit is kept when the comparator still sees INT below VREF at the step's last strobe, 39.5
cycles after the reset opens, that is while the input current is above about -50.6 nA. INT only
rises further under a constant input, so a step whose comparator sees INT above VREF at any strobe
after its forced cycle has rejected its bit and ends there. A rejected step that is microamps off
therefore lasts a few cycles and INT stays off the rail, while one just below the threshold runs
nearly its full length. A calibration takes at most 344 cycles. The threshold sits half an LSB
below zero, so a residual of at most 50 nA either way is left by ideal 100 nA steps, and the
window has room on both sides for a 1.5 LSB step and the comparator's offset, which a 40-cycle
step weights by 20 pF over 40 us (`doc/notes/calibration-step-length.md`).

A conversion resets the integrator for 2 cycles and then runs N = 256 or 4096 feedback cycles.
The first feedback cycle is a forced source, counted as a zero, so that the feedback covers
exactly the cycles in which the input is integrated; the rest follow the comparator. The ones
count is N (I_in + 2 uA) / 4 uA, where I_in = I_sensor - I_idac flows into SNS_BOT.

The comparator strobes on CLK rising edges. Its decision is retimed by a flip-flop on the falling
edge, and the sequencer moves the reset, FB_EN and FB_SRC on that same falling edge, so the
feedback switches half a cycle after the strobe whatever the comparator's resolution time.

| port | direction | description |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer supply, same range |
| VREF | input | 0.9 V, gates only |
| IBIAS | input | 1 uA sunk by the macro, in power-down too |
| PD | input | power-down, active high |
| CLK | input | 1 MHz |
| RST_N | input | sequencer reset, active low |
| VCODE[4:0] | input | VDAC code |
| START | input | starts one measurement on a rising edge |
| MODE[1:0] | input | 0 calibrate then convert, 1 convert with ICODE, 2 calibrate only (3 acts as 1) |
| LEN | input | 0 for 256 cycles, 1 for 4096 |
| ICODE[7:0] | input | IDAC code in mode 1; 0 turns the IDAC off |
| SNS_TOP | output | sensor top node, 0.9 to 1.4 V |
| SNS_BOT | inout | sensor low end, virtual ground at VREF |
| DONE | output | high from the end of a measurement to the next START |
| COUNT[12:0] | output | ones count |
| CAL[7:0] | output | calibrated IDAC code |

## Where things are

| path | contents |
|---|---|
| `xschem/` | leaf cells, one block a file, with the reason for each size beside the device |
| `spice/` | the levels above (colmox_idac, colmox_integrator, colmox_vdac, colmox_core), with the `cw_` wire loads |
| `rtl/` | the sequencer and its d_cosim view |
| `benches/` | ngspice decks, the shared harness (supplies, reference, IBIAS, clock, sequencer, sensor model) and `clock.py`, which writes the clock source that the harness includes |
| `layout/` | the Magic script that draws the IDAC unit array, and the script that plots it |
| `colmox/` | the count routine (`bitstream.py`), the benches' post scripts (`posts.py`, `array.py`, `noise.py`), the channel bench with its post and the model beside the transistors (`channel.py`), the block simulations that give the model its parameters (`blocks.py`), the model bench (`sweep.py`), the flow's report reader (`flow.py`) and the runs kept outside CI (`records.py`) |
| `model/` | the Python model of the channel's errors and noise, and its `agree` and `sweep` commands |
| `flow/` | the OpenROAD flow of the sequencer on sky130hd: its configuration, constraints, final timing script and `run.sh` |
| `tests/` | unit tests, the sequencer's Icarus benches in `tests/rtl/`, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the macro's configuration, the drawn array's configuration, the copies of the locked limits, and the pending list |
| `doc/` | the datasheet with its plots and the scripts that make them (`plots.py`, `table.py`), the design review's table, the IDAC array, the mismatch and crossing records, and the notes on design failures |

## Departures from the plan

The plan's numbers were followed except where a simulation or the review showed one wrong; each
change has its note in `doc/notes/`.

- The wake-up hold is 7 cycles after PD is synchronised, not 24, and a START edge during it is
  kept and puts its first IDAC code out at once (design review, cases S1, S2 and 21). BOOST is
  armed in power-down and stopped by a switched diode, and the VDAC buffer's output waits at
  VDDA in power-down (doc/notes/wake-start-path.md).
- The wake post fits the settled values on the last four decisions over the last 60 of at least
  80 converting cycles, not 100 of 150, so the wake bench stops at 100 us; the fit stays
  determined from about 45 cycles of the tail.
- The IDAC reference is 40 unit fingers fed 4 uA, but only its 10 original fingers sit in the
  array's centre. The other 30 are copies of the unit finger beside the array, because the
  drawn 40-finger centre moved every finger's mismatch draw and the array's DNL then read
  0.519 LSB. The mirror folds twice, through an NMOS and a PMOS stage with cascodes, so it
  adds 8 uA of supply rather than 3 (doc/notes/idac-reference-growth.md).
- The feedback DAC's source copies VGN with 80 fingers (8 uA) into a low-Vt PMOS mirror of four
  sources at L 20 um, so VGP carries 14.5 pF charged by 8 uA rather than a small line charged by
  1 uA (doc/notes/fbdac-source-mismatch.md).
- The first feedback cycle of a conversion is a forced source counted as a zero, rather than a
  dumped cycle, so the input and feedback windows match.
- The thermometer decoding of the IDAC code is in kit cells on VDDA, and the d_cosim view of the
  sequencer leaves CAL out (`doc/notes/cosim-vector-width.md`).
- The sequencer retimes RST_INT, FB_EN and FB_SRC to the CLK falling edge itself, so the retime
  cell keeps one flip-flop, for the decision.
- The feedback DAC's drivers have their own bias lines (VCNF, VCPF), so their kicks stay off
  the IDAC's cascodes.
- A calibration step is judged from the first strobe after its forced cycles and ends at the first
  one that sees INT above VREF. The integrator's reset switch uses low-threshold devices, so it
  empties C_int within the 2 reset cycles at ss_cold (`doc/notes/calibration-reset-residue.md`).
- The plan asks every integration to start with SNS_BOT within 1 mV of VREF. SNS_BOT sits at VREF
  less the input current over the OTA's gm whenever the OTA carries that current, in the reset as
  in the integration, so the first search steps, whose trial codes leave microamps, start tens of
  millivolts away (`doc/notes/sns-bot-at-step-start.md`).
- The IDAC's unit finger is 0.62 um by 9.92 um, the largest that keeps the gate line near 10 pF.
  It spreads by 3.0 % at ss_cold against the plan's 2 % (`doc/idac_array.md`).
- Every transient runs without device bypass and at ngspice's own trtol of 7 (`xtrtol`), with the
  benches' clock written out edge by edge by `benches/clock.py`: ngspice's PULSE source missed the
  breakpoints of some edges, and the long steps there flipped the retiming flop
  (`doc/notes/clock-edge-breakpoints.md`).
- Every copy of the IDAC gate line is the array's single finger repeated with `mult`, so the
  feedback currents follow the drawn array at every corner (`doc/notes/gate-line-copies-at-corners.md`).

## Cost

CI's cost is judged as a ratio to the CI of a5cd2e1 on the same machine, because one commit's CI
has taken 166 CPU-minutes on one 8-core machine and 290 on another. On this machine (8 cores,
clean clone, empty HOME, nothing else running) the CI of 05e7cfe, the reference mirror with its
planted fault and the records, took 81.2 CPU-minutes and 16.5 minutes and ended in SIGNOFF PASS
for both configurations, and the CI of a5cd2e1, run straight after it, took 77.4 CPU-minutes and
16.1 minutes (SIGNOFF OPEN, with only the feedback DAC's two sample rows failing): 1.05 times its
CPU time and 1.02 times its wall time. Runs two hours apart differ more than that, because this
machine's speed moves with the hour: a5cd2e1 took 71.5 and 15.6 at 20:54 UTC, and 7cf545c 89.2 and
19.2 at 22:32. The same calib deck (tt, 10 kOhm) of a5cd2e1 and 7cf545c, run side by side, took 216
and 225 CPU-s (109232 and 110177 iterations), so the mirror's 18 devices cost about 4 % a run.
In the CI run of 7cf545c the channel ran at 0.74, 0.78 and 0.70 CPU-s a cycle at tt, ss_cold and
ff_hot under CI's eight parallel jobs, against the 0.3 of its budget, which stands in `signoff/pending`. The wall time is
set by the nine calib runs, started first, and the three channel runs after them, and the planted
faults run after all benches.

Earlier figures from another 8-core machine, about 1.75 times slower: the CI of f103617 took 147.5
CPU-minutes and 29.1 minutes, and the CI of 7652246 took 192.5 and 34.5, against 290.4 and 47.9
for the CI of 24a46d0 on the same day.

Summed run times on that other machine (each run's wall time from its deck to its log, with about one
run a core, so close to its CPU time). The f103617 column also has the merged fingers, the count
bench's early stop and the clock mended after 100 us:

| bench | 24a46d0 | 7652246 | f103617 | what changed |
|---|---|---|---|---|
| channel, 3 runs | 80.7 min (1.83, 1.92, 1.65 CPU-s a cycle, 829 to 837 cycles) | 61.2 min (1.50, 1.59, 1.40 CPU-s a cycle, 754 to 767 cycles), the model's block simulations included | 49.6 min (1.18, 1.28, 1.25 CPU-s a cycle) | shorter calibration; the array less its dummy fingers; the model's block simulations moved in |
| calib, 9 runs | 73.8 min | 54.5 min | 44.5 min | 43-cycle steps in place of 56; dummy fingers out |
| agree, 3 runs | 39.1 min | gone | gone | the model is held to the channel's own run |
| count, 3 runs | 25.8 min | 30.3 min | 24.6 min | dummy fingers out; the rise was not looked into |
| wake, 3 runs | 19.8 min | 17.9 min | 8.1 min | dummy fingers out |
| model, 3 runs | 9.6 min | 5.9 min | 2.6 min | the sweep moved to `colmox/sweep.py`; the fall was not looked into |
| idac, 20 runs | 7.2 min | 8.2 min | 2.9 min | |
| flow | 3.5 min | 2.4 min | 3.4 min | 35 % utilisation (`doc/notes/flow-router-utilisation.md`) |

The channel bench is the longest run and sets the wall time: it started 6.5 minutes into the
macro's benches, once signoff had started the calib and count runs, and ended last.

A larger transient step was measured and dropped: at 200 ns every figure at tt held and the wake
deck took 6 % fewer iterations, but the CI run of 57240fd voided the wake bench at ss_cold
(`doc/notes/simulation-cost.md`). That run also met a stubborn route in the sequencer's flow, now
mended.

Earlier cuts (`doc/notes/simulation-cost.md`, `doc/notes/clock-edge-breakpoints.md`,
`doc/notes/extracted-array-cost.md`): the VDAC selection tree is single PMOS switches, the IDAC
decoder has 84 transistors in place of 136, a calibration's rejected steps end early, the channel
bench stops 3 us after its second DONE, the clock lists every edge so the transients run at
ngspice's trtol of 7, and device bypass stays off because it moved device currents by tens of nA.
Gear integration was tried and dropped. The macro's benches simulate the array's extraction less
its 104 dummy fingers (265 devices of 369; `doc/notes/array-dummy-fingers.md`). Not tried: moving
the IDAC's thermometer decoding into the sequencer, which would take out about 40 devices.
