# The sequencer's detailed routing at 40 % utilisation

**Failed.** After the calibration step became 43 cycles (commit b93dd80), the sequencer's
OpenROAD flow at 40 % core utilisation left the detailed router one violation from its 1st to its
53rd iteration, in the CI run of 57240fd. The router cleared it in the end (route violations 0,
setup slack 297.49 ns, hold slack 0.2115 ns, all rows met), but the flow bench took about 11
minutes of wall time and most of two cores for it, where it had taken about 3 CPU-minutes.

**Cause.** Not found. The new step counter and its compares changed the netlist and so the
placement; the likeliest cause is one spot left too crowded for the router's rip-up to clear
quickly. The violation's layer and rule were not read off the log.

**Fix.** 35 % core utilisation. Run by hand (`sh flow/run.sh` on a clone of 57240fd with only that
setting changed, two such runs at once), 35 % and 30 % both routed with 0 violations after the
router's first iteration (74 violations, then none): 35 % in 223.5 user CPU-s and 2.9 minutes,
with setup slack 297.50 ns and hold slack 0.2055 ns; 30 % in 213.4 CPU-s and 2.6 minutes, with
297.49 ns and 0.2021 ns. The flow keeps 35 %, the smaller change of area.
