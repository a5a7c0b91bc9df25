# IDAC unit finger too small for the DNL margin

**Failed.** The first cut's unit finger, 0.5 x 8 um, spread by 3.42 % at tt and 3.90 % at
ss_cold. These are one finger's sigma(dI/I) at 100 nA with its drain at 0.66 V, the root mean
square of the spreads of 20 mismatch samples (`signoff sim signoff/colmox_idac_array.toml unit
--samples 20` at each corner). The plan asks for 2 % at ss_cold. The design review's Monte Carlo
of this segmentation gives a median worst-of-20 DNL of 0.41 LSB already at 2.5 %, so the
schematic's 0.41 LSB at 3.4 % was a lucky set of draws, with no margin left for fresh draws on
the extracted array.

**Cause.** The kit's mismatch for a 0.5 um wide device is larger than the plan assumed. The area
can't simply grow. W/L must stay 1/16, because the bias cell copies VGN with the same finger and
the feedback DAC's full scale follows those copies. At that ratio the gate capacitance grows with
the area, and 265 gates sit on VGN against a 10 pF budget.

**Fix.** The finger is 0.62 x 9.92 um, the largest at W/L = 1/16 that keeps the extracted gate
line under 10 pF. It spreads by 2.65 % at tt and 3.03 % at ss_cold (same bench). Each gate adds
32.0 fF at tt, against 21.0 fF for the first cut. On the extracted array the array bench reads
9.79 pF on VGN at tt, and the worst DNL over 20 samples is given in the IDAC array document
(section Results).

The plan's 2 % at ss_cold is still missed. The same bench puts a 1 x 16 um finger at 1.58 % at
ss_cold, but at 82.5 fF a gate its 265 gates alone make 21.9 pF, which the wake-up budget can't
carry. One of the two budgets has to move, and that choice is still open.
