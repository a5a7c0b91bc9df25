# Input and feedback windows of a conversion

**Failed.** In the plan, a conversion's feedback stays dumped until the first phi2 after the reset
opens, and the first counted decision is strobed half a cycle after the reset opens. The input
is then integrated for one cycle more than the feedback, which adds I_in / 4 uA counts: 0.25
count at the count bench's 1 uA, and 0.42 count in the channel bench's count difference, against
a limit of 2. This was found by working the cycles through by hand, before any simulation.

**Cause.** The decision taken during the reset is stale, so the plan gave up the first feedback
cycle altogether.

**Fix.** The first feedback cycle is forced to source and counted as a zero. The reset opens on a
CLK falling edge, the forced cycle covers the first period, and the comparator drives the
following N - 1. Input and feedback then cover the same N periods. A forced source moves INT by
(I_in + 2 uA) x 1 us / 20 pF, at most 0.2 V, within the plan's VREF +/- 0.23 V.
