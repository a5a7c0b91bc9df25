# Dummy fingers left out of the simulated IDAC array

**Tried.** Magic's extraction of the drawn IDAC array holds 369 devices, and 104 of them are the
dummy ring's fingers, with gate, drain, source and body all on VSSA. Such a device has no voltage
across it and carries nothing, so the macro's benches now simulate the extraction less those 104
(`make array-netlist` writes it, and the `extracted` key of the array's cell in the macro's
configuration points at it). The array's own configuration still simulates the whole extraction.
Dropping the dummies is exact for currents, but the mismatch draws are handed out to the devices in
netlist order, so with fewer devices each remaining finger gets another draw. Nominal figures must
not move, and sampled figures move to another draw of the same statistics.

**Nominal figures.** Each bench at tt with the extracted array, once with the whole extraction (a
copy of the configuration without the `extracted` line) and once with the simulated netlist:
`signoff sim CONFIG BENCH --corner tt -j 1`, with `--samples 0` for the IDAC sweep. Channel and
count ran on commit 0a61e90, wake and the IDAC sweep on 0469516, which only takes the transient's
largest step from a parameter at the same 50 ns.

| bench | figure | whole extraction | simulated netlist |
|---|---|---|---|
| channel | calibrated code / first and second count | 146 / 129, 233 | 146 / 129, 233 |
| channel | count error / measured resistance change | 0.020945 / -10.006 % | 0.020945 / -10.006 % |
| channel | INT range | 0.78473 to 1.0059 V | 0.78473 to 1.0059 V |
| channel | IDAC wander / decision-following IDAC and SNS_TOP | 6.3864 nA / -1.4439 nA, -847.42 uV | 6.3864 nA / -1.4439 nA, -847.42 uV |
| count | applied ones / sequencer count | 192 / 192 | 192 / 192 |
| count | source / sink current | 1.9984 / 1.9998 uA | 1.9984 / 1.9998 uA |
| count | XP / XN move | 6.682 / 6.2988 mV | 6.682 / 6.2988 mV |
| idac | DNL / INL, nominal | 0.017108 / 0.015231 LSB | 0.017108 / 0.015231 LSB |
| idac | LSB / code 0 | 100.03 nA / 0.017222 nA | 100.03 nA / 0.017222 nA |
| wake | wake-up / settled / reset release | 19.999 / 18.999 / 17.501 us | 19.999 / 18.999 / 17.501 us |

Every printed figure is the same to the digits that the benches print.

**Samples.** The IDAC sweep over 20 mismatch samples at tt (`... idac --corner tt --samples 20`,
commit 0469516), largest |DNL| and |INL| of each sample in LSB:

| sample | DNL, whole | INL, whole | DNL, simulated | INL, simulated |
|---|---|---|---|---|
| 1 | 0.311 | 0.435 | 0.240 | 0.374 |
| 2 | 0.316 | 0.408 | 0.240 | 0.283 |
| 3 | 0.421 | 0.375 | 0.139 | 0.180 |
| 4 | 0.320 | 0.333 | 0.247 | 0.389 |
| 5 | 0.395 | 0.644 | 0.205 | 0.265 |
| 6 | 0.184 | 0.327 | 0.281 | 0.300 |
| 7 | 0.294 | 0.311 | 0.261 | 0.324 |
| 8 | 0.186 | 0.289 | 0.332 | 0.328 |
| 9 | 0.281 | 0.393 | 0.229 | 0.283 |
| 10 | 0.349 | 0.385 | 0.210 | 0.402 |
| 11 | 0.225 | 0.291 | 0.317 | 0.288 |
| 12 | 0.334 | 0.349 | 0.165 | 0.326 |
| 13 | 0.216 | 0.239 | 0.290 | 0.388 |
| 14 | 0.285 | 0.258 | 0.361 | 0.421 |
| 15 | 0.107 | 0.277 | 0.264 | 0.390 |
| 16 | 0.268 | 0.430 | 0.346 | 0.504 |
| 17 | 0.358 | 0.290 | 0.279 | 0.336 |
| 18 | 0.113 | 0.229 | 0.445 | 0.530 |
| 19 | 0.241 | 0.465 | 0.207 | 0.619 |
| 20 | 0.312 | 0.321 | 0.340 | 0.343 |
| worst | 0.4211 (sample 3) | 0.6443 (sample 5) | 0.4449 (sample 18) | 0.6192 (sample 19) |
| mean / sigma | 0.276 / 0.085 | 0.352 / 0.096 | 0.270 / 0.073 | 0.364 / 0.100 |

The samples are not paired, since sample k draws differently in the two netlists, but the two sets
have the same mean and spread within what 20 samples can tell, and both meet the rows (0.5 LSB DNL,
1 LSB INL). The worst DNL moved from 0.421 to 0.445 LSB.

**Cost.** CPU time of the same runs (user and system time of `signoff sim`, and the channel's own
cpu_s_per_cycle). Other workers' simulations ran beside them, with a load of 7 to 9 on the 8 cores,
so every figure is a loaded one and higher than the ones in "Extracted IDAC array slows every bench
that holds it".

| bench | whole extraction | simulated netlist | saving |
|---|---|---|---|
| channel, CPU-s a cycle | 2.52 | 2.26 | 10 % |
| count | 796 CPU-s | 762 CPU-s | 4 % |
| wake | 511 CPU-s | 505 CPU-s | 1 % |
| idac, nominal | 46.4 CPU-s | 39.9 CPU-s | 14 % |
| idac, 20 samples | 811 CPU-s | 647 CPU-s | 20 % |

The saving is real but small beside the array's whole cost, because the 265 active fingers remain,
against 23 devices in the schematic.
