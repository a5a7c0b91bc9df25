# IDAC wander from device bypass

**Failed.** In the converting channel the IDAC's cycle means wandered by up to 37 nA from their
mean, against a budget of 10 nA at tt. The IDAC gate line VGN wandered by 178 uV and the IDAC
current followed it at 0.21 nA/uV, which is the gm of a 15 uA array. These figures come from the
schematic, in a copy of the wake deck at tt (ICODE 150, 10 kOhm, VDAC code 12) run by hand with a
0 V source in series with each block's VGN pin and the IDAC's VCN pin, over the 44 cycles from
29.5 us.

**Cause.** Not the circuit. The steps of VGN came at the CLK edges and carried no charge: a
190 uV step of the 9.5 pF gate line needs about 1.8 fC, while the charge that each block drew
from VGN (bias copies, feedback DAC sink, OTA and VDAC buffer references) varied by 0.5 fC at
most from cycle to cycle. Device bypass, which the configuration sets for the transients, keeps
a device's last currents while its terminal voltages move less than the tolerance, which is
0.1 % of its current. For the array's 15 uA that is 15 nA.

The same deck with `.option bypass=0` gives:

| figure, tt, 44 cycles | bypass on | bypass off | bypass off, reltol 1e-4 |
|---|---|---|---|
| IDAC cycle means, largest distance from their mean | 37.3 nA | 0.46 nA | 0.47 nA |
| IDAC, sinking less sourcing cycles | -7.3 nA | -0.44 nA | -0.44 nA |
| VGN cycle means, largest distance | 178 uV | 1.7 uV | 1.7 uV |
| VCN cycle means, largest distance | 240 uV | 76 uV | 76 uV |
| SNS_TOP, sinking less sourcing cycles | -0.80 mV | -0.85 mV | -0.85 mV |
| analysis time, 75 cycles | 109 s | 131 s | |

With bypass off, the largest real kick on VGN comes from the feedback DAC's sink, whose drain
(XN) steps by 8 mV with the decision: the charge it draws from VGN varies by 0.05 fC from cycle to
cycle, the IDAC array's own by 0.04 fC, the bias copies' by 0.02 fC, and the OTA's and the VDAC
buffer's by less than 0.004 fC. VCN still moves, because SNS_BOT's 14 mV steps reach it through the steering devices' gate to
drain capacitance, but the segment's cascode keeps that off the current. So the gate lines need
no more isolation or decoupling, and the gate line, its settling and the budgets are unchanged.

**Fix.** The channel and count decks set `bypass=0`, at about a fifth more analysis time. The
channel bench prints the wander as the row `idac_wander`, and the parts that follow the decision
for the model. Over the first conversion of the channel bench at tt (schematic, `signoff sim` of
the channel bench on this branch, calibrated code 146, counts 130 and 233 as before):

| figure | value |
|---|---|
| `idac_wander_na`, IDAC cycle means, largest distance from their mean | 0.54 nA |
| `idac_follow_na`, IDAC, sinking less sourcing periods | -0.45 nA |
| `top_follow_uv`, SNS_TOP, sinking less sourcing periods | -897 uV |
| `cpu_s_per_cycle`, on a shared machine | 1.55 s |

SNS_TOP's part is real. It follows SNS_BOT's steps through the sensor and the VDAC buffer's
output impedance, which is not in the path of the gate lines. The wake deck still runs with
bypass, and its settling figures for the IDAC carry the same error.
