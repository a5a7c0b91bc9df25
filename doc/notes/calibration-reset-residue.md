# Calibration steps rejected by what the reset left on C_int

**Failed.** With rejected search steps ending early, and judged from the first strobe after the
reset opened, the calibration at ss_cold kept code 143 for the 10 kOhm baseline (233 nA left,
where 144 leaves +133 nA and must be kept) and code 15 for 320 kOhm (100.1 nA, where 16 leaves
about 2 nA). These are schematic figures from `signoff sim signoff/colmox.toml calib --corner
ss_cold` on the first version of the change; tt was within 43 nA.

**Cause.** The integrator's reset did not empty C_int in its 2 cycles at ss_cold. A copy of the
320 kOhm run with INT saved showed INT decaying towards SNS_BOT with a time constant near 1.9 us,
so step 4 (code 16) opened its integration with 0.15 V, about 3 pC, still on C_int from the
rejected step before it. That ate most of the 4 pC that the forced source cycles add, INT crossed
VREF after 24 cycles, and the bit was dropped. The reset NMOS had 0.72 V of gate drive at 1.62 V
against a threshold near its own at -40 C, and the PMOS beside it was small. Judging during the
forced cycles made the early strobes see the same residue directly.

**Fix.** Two changes. The sequencer judges a step only from the first strobe after its forced
cycles, as the plan has it, so up to 0.2 V of residue cannot end a step that keeps its bit; the
Icarus test `tests/rtl/seq_cal_tb.sv` models a 1 us reset and fails the earlier judging on a
6.5 uA input. The reset switch moved to low-threshold devices (NMOS W = 4 um, L = 0.15 um, with
its half-size dummy, and PMOS W = 2 um, L = 0.35 um). The same calib bench at ss_cold then kept
codes 147, 51 and 16 with 53.8, 60.2 and 30.6 nA left at 10 k, 100 k and 320 kOhm.
