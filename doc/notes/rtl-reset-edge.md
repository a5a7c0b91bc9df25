# Sequencer never reset in the first d_cosim run

**Failed.** With RST_N low from time zero, the sequencer in d_cosim ran from all-zero registers:
BOOST rose while PD was still high, and RST_INT was low.

**Cause.** The reset is asynchronous on the falling edge of RST_N. Verilator and Icarus see no
edge when a signal starts low, so the reset branch never runs.

**Fix.** Every bench drives RST_N high, then low for 0.3 us, then high, before PD falls. The
sequencer's reset test (not built yet) must do the same.
