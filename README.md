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
IBIAS ─► idac_array reference ─► bias copies    ▲                                                 ▼
         for fbdac, ota, vdac_buffer            └─ IDAC code, RST_INT, BOOST ◄─ colmox_seq (RTL) ◄─ START MODE LEN ICODE PD RST_N
                                                                                     └─► DONE COUNT CAL
```

## Results

Every figure below comes from the CI run of f103617 (`.ci/run` on a clean clone with an empty
HOME), which ended in SIGNOFF PASS for the drawn array and in SIGNOFF OPEN for the macro, with only the rows of `signoff/pending` failing. The transistor rows run
on schematics with junction areas and estimated wire loads, with the IDAC unit array extracted
from its layout (capacitance only) in every bench that holds it. The model rows run the Python
model on parameters from block simulations at the same corner in the same run. The datasheet
(`doc/datasheet.md`) lists every row at every corner; what is still open stands in
`signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| residual after calibration, 10 k / 100 k / 320 kOhm | at most 100 nA | 15.6 / 22.2 / 29.1 nA | 23.5 / 37.3 / 24.5 nA | 26.3 / 23.1 / 28.4 nA | transistors |
| 256-cycle ones count, 1.000 uA in, IDAC off | 192 +/- 1 at tt, +/- 2 at every corner | 192 | 192 | 192 | transistors |
| whole channel, error of the count difference for a -10 % step at 10 kOhm | at most 2 at tt, 3 at every corner | 0.02 | 0.22 | 0.25 | transistors |
| model against transistors, the larger difference of the two 256-cycle counts at 10 kOhm before and after a -10 % step, on the channel bench's own run and its calibrated code | at most 2 counts apart | 1 (model 130, 233 against 129, 233) | 1 (125, 229 against 126, 230) | 0 (125, 229) | model and transistors |
| IDAC DNL / INL, 20 mismatch samples, in the macro's IDAC bench | at most 0.5 / 1 LSB | 0.42 / 0.49 LSB | | | array extracted |
| array DNL / INL, the array alone, 20 mismatch samples | at most 0.5 / 1 LSB | 0.40 / 0.56 LSB | | | extracted array, DRC clean and LVS match |
| integrator amplifier DC gain | at least 60 dB | 83.1 dB | 83.3 dB | 81.7 dB | schematic |
| integrator loop phase margin, upper crossing | at least 55 deg | 131 deg | 120 deg | 142 deg | schematic |
| VDAC buffer phase margin, 10 k / 320 kOhm | at least 45 deg | 82 / 67 deg | 78 / 70 deg | 80 / 63 deg | schematic |
| wake-up, PD falling to the first valid decision | at most 20 us | 11.999 us | 11.999 us | 11.999 us | transistors |
| power-down current, CLK running | at most 1 uA at ff_hot | | | 0.0096 uA | transistors |
| supply current less sensor and IDAC, converting | at most 80 uA at tt | 42.3 uA | | | transistors |
| sequencer bench: failures, checks; reset test: unknown outputs | 0; at least 1; 0 | 0; 377; 0 | | | RTL in Icarus |
| sequencer flow: route violations, worst setup / hold slack (slow and fast, 5 % derate, 1000 ns) | 0; at least 0 ns | 0; 297.5 / 0.209 ns | | | OpenROAD flow, sky130hd |
| input-referred noise, 4096 cycles at 100 kOhm (stretch, estimate from .noise) | below 0.5 nA | 0.505 nA | 0.544 nA | 0.482 nA | transistors, .noise |
| resistance error, 10 k to 320 kOhm, 0.1 to 10 % change (stretch) | within 0.1 % | 0.16 % | 0.16 % | 0.14 % | model |
| CI cost: CPU time and wall time on 8 cores; the channel bench's CPU-s a clock cycle | at most 75 CPU-minutes and 30 minutes; 0.3 CPU-s a cycle | 147.5 CPU-minutes and 29.1 minutes (CI run of f103617); 1.18 CPU-s a cycle | 1.28 CPU-s a cycle | 1.25 CPU-s a cycle | `.ci/run` and the channel bench; missed, in `signoff/pending` |

Rows of the project's own hold too: the feedback DAC's source and sink currents within 0.3 % of
2 uA at tt and 0.8 % at every corner (2.0011 and 1.9999 uA at tt, 2.0016 uA at ff_hot at the
most), the IDAC's cycle-mean wander in the channel (6.4 nA at tt against 10 nA), the reset's
opening 11.5 us after PD falls (against 12 us), the wake-up within 15 us (11.999 us at every
corner), SNS_TOP at most 8.8, 11.1 and 9.9 mV below its settled level after PD falls (against
20 mV), and a START in power-down or during the wake-up hold in the RTL. Over 20 mismatch samples
at tt the feedback source reads 1.9678 to 2.0440 uA and the sink 1.9656 to 2.0419 uA, so one
sample of each misses the 2 % rows of the project's own; both stand in `signoff/pending`. Split
with each sample's VGN, the IDAC reference gives 0.81 % sigma to both (it is common to the IDAC and
both DACs and cancels in a reading) and the source and sink 0.55 and 0.63 % of their own
(`doc/notes/fbdac-source-mismatch.md`).

In the channel bench at tt the calibration chose code 146 and the first conversion began at 217.5
us, the two conversions counted 129 and 233, INT stayed between 0.78 and 1.01 V, and the measured
resistance change was -10.01 % for a -10 % step. The channel bench also holds the model to its own
run: at that code the model counted 130 and 233, one count apart, and the model's own calibration
chose 146 as well (147 and 147 at ss_cold and at ff_hot). In the model at tt a count of a
4096-cycle conversion is 0.976 nA, the noise drawn from the .noise density gives 0.53 nA rms over a
conversion at 100 kOhm, and the dynamic range over that and the quantisation is 70.4 dB. The parts
of SNS_TOP and of the IDAC current that follow the decision move with the integrator's current and
cancel over a conversion (`doc/notes/model-follow-parts.md`). The largest noise contributors at tt
are the VDAC buffer's input pair (0.145 nA each) and single fingers of the IDAC array (0.131 nA
each, which the extraction names by number only). The wake-up reads 11.999 us at every corner:
the reset opens 11.5 us after PD falls, and the currents and SNS_TOP are settled by 10 to 11 us.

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
`doc/crossings.md`), both on the schematics with the IDAC array extracted. The mismatch record
was made on commit c5d6a89 (the circuit of the CI run below). Over its 20 mismatch samples at tt
the calibration chose codes 142 to 151 at 10 kOhm with residuals of 0.9 to 35.2 nA, and code 16
(15 in two samples) at 320 kOhm with 0.8 to 47.5 nA, all within 100 nA. The 256-cycle count of
1.000 uA read 190 to 193, within the 190 to 194 budget on every sample. The fbdac bench read
sources of 1.9678 to 2.0440 uA and sinks of 1.9656 to 2.0419 uA (sigma 1.08 and 0.99 %), one of
each outside the 2 % rows. The channel over five samples chose codes 142 to 150 and missed the
ideal count difference of the -10 % step by 0.27 to 2.27 counts; the model on each of the 20
samples' block parameters counted 190 to 193 and missed the step by 0.13 to 2.19 counts. The comparator's block deck reads offsets to +-22 mV with a coarse and a fine ramp
(doc/notes/comparator-offset-range.md), and over the record's 20 samples it read -10.8 to 7.3 mV.
The crossings record was made again on commit dbec541 (the circuit and benches of the CI run of
f103617): at the five crossings of the specification's ranges every block's shortest bench holds
its rows. The wake-up reads 11.999 us at all five, the reset opens at 11.50 us, SNS_TOP goes at
most 12.4 mV below its level, the counts read 191 and 192, and the IDAC's DNL and INL stay within
0.49 and 0.57 LSB over 20 samples at each crossing.

Tools the project needs, all on the PATH: `signoff` (the project's sign-off), ngspice 45 with
XSPICE and `vlnggen`, xschem, Magic, Verilator, Icarus Verilog, OpenROAD and Yosys with
OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` when unset), GNU make, Python 3 (NumPy,
pytest and matplotlib are installed by `make setup`), and the sky130A kit under `$PDK_ROOT`. The
array's plot uses KLayout's Python module through `$PYTHON_EXE`.

`signoff` judges every row of the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

## Operation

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
| IBIAS | input | 1 uA sunk by the macro |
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

The CI run of f103617 (clean clone, empty HOME, 8 cores, nothing else running) took 147.5
CPU-minutes and 29.1 minutes and ended in SIGNOFF PASS for the drawn array and SIGNOFF OPEN for the
macro, with only the two feedback DAC sample rows of `signoff/pending` failing; the channel ran at
1.18, 1.28 and 1.25 CPU-s a cycle. The CI run of 6f7bdc5 before it, the same but for the clock
edges after 100 us (`doc/notes/clock-edge-breakpoints.md`), took 135.2 CPU-minutes and 29.7
minutes, and the CI run of ff12bb7 166.6 and 29.8. The macro's benches now simulate the array with
its parallel fingers merged (20 devices in place of 265, `doc/notes/extracted-array-cost.md`),
which took the wake bench at tt from 160 to 87 CPU-s run alone, and the count bench stops 3 us
after DONE. Timings on this machine move with the hour: the same count deck took 208 CPU-s at one
hour and 330 at another, alone both times, so the CI figures compare only roughly. Run under CI's
eight parallel jobs, each simulation takes about twice its time alone. The wall time is set by
the nine calib runs, started first, and the three channel runs after them, and the planted faults
run after all benches (about 4 minutes, most of it the count bench at tt). The budgets, 75
CPU-minutes and 30 minutes, and the aim of 110 CPU-minutes and 25 minutes, are missed and stand in
`signoff/pending`.

The CI run of 7652246 (`.ci/run` on a clean clone with an empty HOME, on this machine's 8 cores
with nothing else running) took 192.5 CPU-minutes and 34.5 minutes of wall time and ended in
SIGNOFF PASS: the macro's benches 28.5 minutes and its three planted faults, run after them, 4.7.
On the same machine, the same day and the same way, the CI of 24a46d0, the channel as first
signed off, took 290.4 CPU-minutes and 47.9 minutes (benches 40.1, faults 5.9), against the 166
CPU-minutes and 29.6 minutes that it took on the machine of its own run. So this machine runs the
same work about 1.7 times slower, and on it the cuts saved 34 % of the CPU time and 28 % of the
wall time. The budgets are 75 CPU-minutes and 30 minutes, and the aim for these cuts was 110
CPU-minutes and 25 minutes; on this machine both are missed, and 192.5 CPU-minutes would need at
least 96 of the 120 minutes that CI allows on 2 cores. The budgets stand in `signoff/pending`.

Summed run times of the runs (each run's wall time from its deck to its log, with about one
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
