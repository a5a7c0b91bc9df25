# Comparator offset beyond the block deck's ramp

**Failed.** The comparator's block deck ramped INT from VREF − 4 mV to VREF + 4 mV and back at
0.1 mV a cycle, and read the offset from the strobes where Q flipped. On the fixed-seed mismatch
samples at tt the offset reaches about ±5 mV, so the ramp missed the flips. Sample 1 left both
measures without a crossing, and sample 2 read a fall and a rise of Q at the same strobe (156 us),
which came out as an offset of 4 mV with 15.1 mV of hysteresis (runs in
`/work/runs/cmp/mc_base`).

**Cause.** The ramp was sized for the nominal offset, a few tenths of a millivolt, while the
comparator's offset over mismatch has a sigma of a few millivolts. A second fault showed up on the
way. Near its threshold the comparator's SR latch pulses Q the wrong way for a few nanoseconds
after the strobe (up to 1.9 V on a low Q at tt) and then keeps its old state. The old measures took
the first crossing of Q, so on the falling ramp they counted such a pulse as the flip. That is where
the nominal hysteresis of −0.3 mV at tt and −1.3 mV at ff_hot came from. The retiming flop samples
Q at PHI2, long after the pulse, so the settled state is the decision that counts.

**Fix.** The deck now finds each flip twice in one ngspice run:

1. A coarse ramp at 1 mV a cycle from VREF − 22 mV up to VREF + 22 mV and back (92.5 us).
2. After an `alter` of the ramp's PWL and a second transient, a fine ramp at 0.1 mV a cycle over
   2 mV about each coarse flip (47.5 us). Before each fine ramp INT is parked at the end of the
   coarse ramp that leads to that flip, so Q comes in from the same side as in the coarse ramp,
   whatever the hysteresis.

Q is read on a 50 ns grid (`linearize`), which steps over the pulse. Each flip is placed halfway
between the INT − VREF of its strobe and that of the strobe before, both taken from the simulated
waveform, not from the source's values. A flip missing from a ramp, or one at the first strobe of
a fine ramp, leaves its measure without a crossing. The run then reports an error and prints no
figure. The model's block step also fails a result with a flip outside ±22 mV. Both transients end
before 100 us.

## Results

Offset, with the hysteresis in parentheses, in mV. "Settled Q" is the old 161 us ramp read on the
same 50 ns grid as the new deck.

| Corner | Old deck | Old ramp, settled Q | New deck |
|---|---|---|---|
| tt | 0.00 (−0.30) | −0.15 (0.00) | −0.15 (−0.04) |
| ss_cold | −0.15 (−0.60) | −0.15 (−0.60) | 0.00 (−0.54) |
| ff_hot | +0.40 (−1.30) | −0.25 (0.00) | −0.20 (+0.06) |

The new deck's figures are from `signoff sim signoff/colmox.toml model` in
`/work/runs/cmp/new_tt`, `new_ss_cold` and `new_ff_hot`. The two old columns are from those runs'
headers, rerun by hand in `/work/runs/cmp/hand/old_*` and `oldset_*`. At tt and ff_hot the new deck
agrees with the old ramp read on settled Q, within the 0.1 mV step.

At ss_cold the decisions within about 0.5 mV of the threshold do not change monotonically with INT
under the bench's tolerances. The old ramp's Q flips five times on the way up and three times on
the way down, so any single-flip reading there moves by a step or two with the ramp's timing. With
`reltol=1e-5`, tighter `vntol` and `abstol` and a 10 ns maximum step, the same ramp flips once each
way and reads −0.15 mV with no hysteresis (`/work/runs/cmp/hand/oldset_ss_cold_tight`). That run
costs four times as much, so the deck keeps the bench's tolerances.

Over mismatch at tt (`signoff sim benches/mismatch.toml model_sample --samples 4` in
`/work/runs/cmp/mc`):

| Sample | Offset (mV) | Hysteresis (mV) | Slow wide ramp (mV) |
|---|---|---|---|
| 1 | 5.00 | 0.06 | 5.05 (0.00) |
| 2 | −4.00 | 0.06 | −4.05 (0.00) |
| 3 | 1.95 | −0.04 | |
| 4 | 1.95 | −0.04 | |

All four samples now run through to the model (ones 191 to 194, step error 0.30 to 1.47 counts).

The slow wide ramp runs from VREF − 40 mV to VREF + 40 mV and back at 0.1 mV a cycle and reads Q
on the same grid (`/work/runs/cmp/hand/wide_s1` and `wide_s2`). Each direction of each sample has
exactly one flip. The 1600 us ramp was driven by a copy of the benches' clock with its edge times
written to 10 digits, because the benches' own clock file loses its 0.1 ns and 0.3 ns edge corners
beyond 100 us and its edges become steps beyond 1 ms. With that file the comparator misdecided for
several cycles at 1000 us.

As a known-answer check, a source in series with the comparator's INP input at tt shifts the reading by
exactly the source: +5 mV reads −5.15 mV, +20 mV reads −20.15 mV and −20 mV reads +19.85 mV.
With +22.5 mV or −23 mV the coarse measures fail and nothing is printed, and a fine ramp moved
off its flip fails its own measure (`/work/runs/cmp/hand/fin_shift_*` and `fin_finefail`).

## Cost

| | Old deck | New deck |
|---|---|---|
| Simulated time | 161 us | 140 us (92.5 + 47.5) |
| CPU time at tt, three runs | 6.0 to 6.1 s | 5.4 to 5.5 s |
| Accepted timepoints | 13126 | 12757 |

The CPU times are ngspice's user time for the block deck alone, one run at a time
(`/work/runs/cmp/hand/cost_old` and `cost_new`).
