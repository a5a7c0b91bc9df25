# Wake-up at the fast, hot crossings

**Failed.** The crossings record (`doc/crossings.md`, commit 54aacc3, with the IDAC array extracted)
reads a wake-up of 168 us at ff with 85 C and 1.62 V and 176 us at ff with 85 C, 1.98 V and high R
and C, against 20 us. The other three crossings, and tt, ss_cold and ff_hot in CI, read 18.999 to
19.999 us.

**Cause, as far as measured.** The biases and currents settle as fast there as elsewhere: in those
two runs' `wake.data` the IDAC, source and sink cycle means stay within 0.04 of their 10 nA
tolerance after cycle 20. SNS_TOP's cycle means do not: they sit up to 0.11 mV (1.62 V) and 0.16 mV
(high R and C) from the tail's mean for the same pair of decisions, against the 0.1 mV tolerance, in
a pattern that repeats with the feedback pattern, so SNS_TOP follows more than the last two
decisions there. The VDAC buffer's crossover is lowest at these crossings (at least 266 and 239 kHz
over the codes at 10 kOhm, against at least 350 kHz at the others), which would let each kick of
SNS_TOP last into the following cycles; that link is not yet checked by a run.

**Fix.** The wake post fits the settled values on the last four decisions by least squares, and
the wake-up's start path shortened the hold (note "Wake-up set by the hold, and SNS_TOP dipping
below VREF"). The crossings record made on commit 5d737c0 reads 11.999 us at all five crossings.
