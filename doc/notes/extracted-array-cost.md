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
