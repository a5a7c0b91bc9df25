# Length of a calibration step

**What was changed.** A search step that keeps its bit runs to its end, so with most bits kept a
calibration cost eight whole steps of 56 cycles (2 reset cycles, then 54 integration cycles with
the first 2 forcing the source), and the calib bench's nine runs were the largest share of CI. The
forced share sets the bit's threshold, 2 uA times the forced cycles over the integration up to the
step's last strobe, and the length sets how much a fixed charge error (the comparator's offset on
C_int, what the reset leaves) weighs as a current. Three shorter steps were simulated with the
macro's calib bench at every corner and every baseline, on the schematics with the array extracted
less its dummy fingers (`signoff sim signoff/colmox.toml calib`, 50 ns maximum step, on commit
0a61e90 with the sequencer's parameters changed in a copy):

| step | threshold | tt, 10 k / 100 k / 320 kOhm | ss_cold | ff_hot |
|---|---|---|---|---|
| 56 cycles, 2 reset, 2 of 54 forced (before; CI run of 3a7f88b, all 369 fingers) | -74.8 nA | 15.6 / 22.2 / 29.1 nA | 23.6 / 58.8 / 24.5 nA | 32.2 / 21.8 / 28.8 nA |
| 29 cycles, 2 reset, 1 of 27 forced | -75.5 nA | 48.8 / 72.7 / 29.1 nA | 23.6 / 58.8 / 24.5 nA | 32.2 / 71.8 / 28.8 nA |
| 42 cycles, 2 reset, 1 of 40 forced | -50.6 nA | 15.6 / 22.2 / 29.1 nA | 23.5 / 37.3 / 24.5 nA | 26.3 / 21.8 / 28.8 nA |
| 43 cycles, 3 reset, 1 of 40 forced (kept; commit b93dd80) | -50.6 nA | 15.6 / 22.2 / 29.1 nA | 23.5 / 37.3 / 24.5 nA | 26.4 / 21.8 / 28.8 nA |

The residual is the magnitude of what is left at the virtual ground after the search. The 29-cycle
step halves the search but keeps the -75 nA threshold with twice the weight on every charge error:
at tt the 10 kOhm and 100 kOhm searches kept the last bit (codes 147 and 51) and left 48.8 and
72.7 nA, 27 nA from the 100 nA limit before any mismatch. The 40-cycle integration puts the
threshold half an LSB below zero, so ideal 100 nA steps leave at most 50 nA either way, and it
took the same codes as the 56-cycle step at tt (146, 50 and 16) and a better one at ss_cold and
100 kOhm. DONE rose at 215 to 228 us for 10 k and 100 kOhm and at 130 us for 320 kOhm, against
297 to 305 and 179 to 181 us before.

**Failed.** With the 42-cycle step the sequencer's Icarus bench with a slow reset
(`tests/rtl/seq_cal_tb.sv`, a 1 us time constant on C_int, which leaves 13 % of the previous
step's INT after 2 reset cycles) calibrated 1.5625 uA to code 15 where the ideal search gives 16.

**Cause.** Code 16 leaves -37.5 nA, 13 nA inside the new threshold, which is 0.5 pC or 26 mV on
C_int over the step. The rejected step before it ended a few hundred millivolts above VREF, and
13 % of that is more than 26 mV. With the 54-cycle step the same input had 37 nA of margin over a
longer step.

**Fix.** A third reset cycle in each search step (43 cycles in all), which leaves 5 % of a 1 us
reset's residue. The step after the wake-up hold keeps one reset cycle of its own and takes its
first trial code as it begins, so the reset still opens at most 18 us after PD falls. The Icarus
benches pass with it (seq_tb 376 checks, seq_cal_tb 37, seq_wake_tb 14, no failure), and the
calib bench took the same codes as with the 42-cycle step at every corner and baseline (table
above), with DONE at 222 to 235 us for 10 k and 100 kOhm and 138 us for 320 kOhm. A search now
takes at most 344 cycles.

**Over mismatch.** `make mismatch` on commit d0382d8 (the 43-cycle step, 50 ns largest step;
`doc/mismatch.md`) ran the calib bench over its 20 fixed-seed samples at tt. At 10 kOhm the search
chose codes 143 to 150 and left 1.4 to 37.7 nA; at 320 kOhm it chose code 16 (15 in sample 15)
and left 4.0 to 53.0 nA. Every sample is within the 100 nA limit. The same record with the
56-cycle step (commit 54aacc3, on the whole extraction, so each finger had another draw) read
0.2 to 46.3 nA and 3.4 to 61.0 nA.
