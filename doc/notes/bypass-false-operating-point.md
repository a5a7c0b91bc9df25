# Noise bench on a false operating point

**Failed.** The first noise bench printed 2.4 mA, then 35 nA. Its operating point had the IDAC
gate line at 0.34 V instead of 0.66 V, INT at 0.15 V, the decoder's outputs at mid-rail and
55 mA from VDDA.

**Cause.** Device bypass, which the configuration sets for the transients. With it, ngspice's gmin
stepping ended on that non-physical point and reported success. Without bypass the same netlist
(a direct ngspice run of the noise deck's schematic netlist at tt) converges in dynamic gmin
stepping to the true point (gate line 0.656 V, INT 0.900 V, 78.5 uA
from VDDA).

**Fix.** The noise deck sets `bypass=0` (and the sparse solver, because KLU breaks `.noise`), and
it prints an estimate only when its operating point has the gate line between 0.5 and 0.9 V and
INT within 0.1 V of VREF. The transient benches keep bypass and start with PD high for 2 to 5
us. Their counts and currents match runs without bypass to within a count (the 290-cycle count
bench at tt read 191 with it and 192 without), but their initial operating points were not
checked one by one.

**Later.** The transient benches no longer use bypass either (see `simulation-cost.md`). With it,
the calibration bench at 10 kOhm chose code 147 and left 50.9 nA where runs without it choose 146
and leave 14.9 nA, and the wake bench read 49 us where runs without it read 18 us.
