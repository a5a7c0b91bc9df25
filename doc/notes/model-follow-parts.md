# The model's decision-following parts

## What failed

The first model took the parts of SNS_TOP and of the IDAC current that follow the decision as
errors of the feedback DAC's levels: SNS_TOP sat at its DC value in every sourcing cycle and
moved by the measured follow in every sinking one. At tt the agree bench's block simulation
measured a follow of -2.39 mV on SNS_TOP, so the model read a sink 239 nA larger at 10 kOhm and
counted 98 and 195 where the transistors counted 104 and 208 (`signoff sim` of the agree bench at
tt, schematic with the array extracted, on the uncommitted tree just before ef46656, which still
held the first follow deck described below). The transistors' counts were the ideal ones for the DC currents, 103.9 and
207.9.

## Cause

Both parts move with SNS_BOT, and SNS_BOT moves with the integrator's current I_c, not with the
decision as such. The follow is measured as the sinking cycles' mean less the sourcing cycles'
mean, but I_c itself differs by -(I_source + I_sink) between the two states, so a part that is
linear in I_c shows the same difference. A part linear in I_c sums to its coefficient times the
sum of I_c, which the loop holds within a count, so it cancels over a conversion. Read as a level
error it does not cancel, and the model counted the whole follow as gain error.

The first follow simulation also drove SNS_BOT from a stiff source with 50 ns edges, which kicked
SNS_TOP harder than the integrator's input does. SNS_BOT is now loaded by the amplifier's
measured admittance, gm to VREF, and the feedback DAC is a current pattern. In the CI run of
3a7f88b the follow at tt reads -1.54 mV that way (agree and model benches' block simulation),
against the -0.85 mV that the channel bench reads in the converting channel (schematic with the
array extracted).

## Fix

The model writes each part as its DC value plus k I_c, with k the measured follow over
-(I_source + I_sink). The parts then add to the node's loading beside the sensor's 1/(gm R) and
scale INT's swing, but leave the count alone. In the CI run of 3a7f88b the model then counts
104/208, 106/210 and 106/209 at tt, ss_cold and ff_hot against the transistors' 104/208, 107/211
and 106/209. A part that followed the decision itself, such as charge from the steering edges,
would still show as a count difference. The agree bench has since gone, and the channel bench
holds the model to its own run (its count_diff, row model_agreement); at tt the model counted 130
and 233 there against the transistors' 129 and 233 at code 146 (`signoff sim` of the channel bench
on commit 09f6bae).
