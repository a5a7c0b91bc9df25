# Feedback DAC bench: the retiming flop lost its bit on a slow clock edge

**Failed.** Over the fbdac bench's 20 mismatch samples at tt, sample 8 read a sink of
-2.0269 uA: the current into the held virtual ground was 2.026874 uA in the forced-source, the
sink and the source state alike, so the feedback never switched (`signoff sim
signoff/colmox.toml fbdac --corner tt --samples 20`, on the tree with the array's parallel
fingers merged, whose draws differ from those of the earlier runs).

**Cause.** The bench drove the retiming flop's PHI2 with 10 ns edges. The flop is the standard
cell sky130_fd_sc_hd__dfrbp_1. With D high and its slave holding 0, PHI2's rising edge opened the
slave's input gate while the slave's own feedback gate was still half on, so the slave pulled the
master's output node low through both; the master's feedback then flipped the master too. Read
from the flop's internal nodes at 4.400, 4.505, 4.520 and 4.600 us in a rerun of the sample's
deck with signoff's ngspice settings: the master's input node went from 0 to 1.8 V during the
edge and BIT stayed 0. Run with ngspice's default settings (no `ngbehavior=hsa`) the same deck
draws other values and the flop works, which is why the rerun first looked right.

In the macro PHI2 comes from an inv_1 of the clock generator: 10 to 90 % in 0.18 ns rising and
0.22 ns falling, read at its 20th edges in the wake deck at tt (the deck of `signoff sim
signoff/colmox.toml wake --corner tt`, cut to 30 us, with PHI2 saved). The race was the bench's.

**Fix.** The bench's PHI2 edges take 0.2 ns. Sample 8 then reads 2.0267 uA of source and
2.0419 uA of sink; the other 19 samples read the same as before to 0.00001 uA.
