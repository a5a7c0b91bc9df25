# Magic's DRC count read zero in batch

**Failed.** The array's drawing script counts Magic's DRC errors and writes no GDS when it finds
any. With a 0.05 um square of metal1 added on purpose, the count still read 0 and the GDS was
written.

**Cause.** The script draws with DRC off. `drc on` followed by `drc catchup` checks only what is
queued, and nothing was, so the count covered no area.

**Fix.** `drc check` queues the whole top cell before `drc catchup`. The same square then gives 2
errors and no GDS. This count only keeps a dirty GDS out of the build. Sign-off's own DRC, the
kit's KLayout deck and Magic's full rules, finds zero errors in the array.
