# Extracted IDAC array slows every bench that holds it

**Failed.** With the drawn array in place of its schematic, the channel bench at tt cost 1.57
CPU-s a clock cycle against 1.09 (its cpu_s_per_cycle, `signoff sim signoff/colmox.toml channel
--corner tt` with and without `--schematic`), against the plan's 0.3. One nominal run of the IDAC
sweep took 85.8 CPU-s against 33.3, and the wake bench at tt 153 CPU-s against 92 (user time of
`signoff sim signoff/colmox.toml idac --corner tt --samples 0` and `... wake --corner tt`, each
with and without `--schematic`). The 20-sample IDAC rows took 34 CPU-minutes on the extracted
array. The plan's whole CI budget is 75 CPU-minutes.

**Cause.** The extraction has one device a finger, 369 of them with the dummy ring, where the
schematic has 23 devices, one a segment. The dummies carry no current but are evaluated at every
iteration like the rest.

**Fix.** In part. The macro's benches simulate the extraction less its 104 dummy fingers, which
carry nothing, and every nominal figure stays the same. That saves 10 % on the channel bench, 4 %
on count, 14 % on the nominal IDAC sweep and 20 % on its 20 samples, in loaded runs at tt on
commits 0a61e90 and 0469516 (see the note "Dummy fingers left out of the simulated IDAC array").
The 265 active fingers remain, so most of the cost stands against the CI budget.

**Fix, second part: parallel fingers merged.** Every active finger of a segment has the same four
nets and the same geometry, so `layout/simulated_netlist.py` now writes each such set once with
`mult=N m=N`, as the schematics write their copies of the unit finger: 20 devices in place of 265,
with the extracted capacitances unchanged. Currents and capacitances are those of N lines. The kit
gives a `mult` device one mismatch draw with its sigma divided by sqrt(N), which is the spread of
the mean of N fingers' draws, so each segment's current spreads as before, with other draws; the
second-order rise of a sum of N exponentials (about 0.03 % at the unit finger's 2.6 % sigma) is
common to every segment and is not kept. The array's own configuration still simulates the whole
extraction finger by finger, and its rows judge the drawn array's matching.

Measured on this machine with nothing else running, `signoff sim signoff/colmox.toml BENCH
--corner tt -j 1` (the channel at `-j 3`, for its block simulations):

| bench | before (commit b9eb603) | merged (commit c5d6a89) |
|---|---|---|
| wake, 100 us | 160.0 CPU-s | 87.3 CPU-s |
| channel, 748 cycles | 1.31 CPU-s a cycle in the CI run of ff12bb7 (loaded) | 0.553 CPU-s a cycle, 469 CPU-s for the command |
| count, to 3 us after DONE | | 208 CPU-s |

Figures at tt did not move: wake-up 11.999 us, release 11.5014 us, top_below 8.82518 mV; channel
code 146, counts 129 and 233, error 0.0181715 counts, IDAC wander 6.3953 nA; count 192 ones. The
wake deck's saved waveforms differ by at most 0.18 mV and 0.27 nA between the two runs.
