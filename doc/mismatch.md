# Calibration, count, feedback DAC, channel and model over mismatch

The calib, count and fbdac benches ran over 20 fixed-seed mismatch samples at tt, the channel bench over 5, and the model over the same 20 samples with each sample's block parameters. Every transistor bench runs on the schematics with the IDAC unit array extracted from its layout (capacitance only), as in CI, and the model's block simulations use that same view. These runs are outside CI, and no other corner was run.

Sample N is seed N, and a deck hands out its draws to its devices in netlist order, so a sample is the same circuit only where the same deck runs. The model's feedback DAC levels therefore match the fbdac bench's sample by sample, because the model's block simulation of the feedback DAC is that deck. The calib, count and channel decks hold more devices and draw other values from the same seed, so their tables compare with the others as spreads.

Under `--samples`, signoff sim also runs each transistor bench once without mismatch for its nominal rows. Those runs are in the printed lines but not in the tables. A run that gave no figure says "no result", and its cause is in the printed lines.

Made by `make mismatch` (`python3 -m colmox.records mismatch`) on commit 6d78723, as one `signoff sim` for each bench.

## Calibration

The calib bench at 10 kOhm and 320 kOhm: the calibrated code and its residual (transistors, schematic with the IDAC array extracted).

| sample | code, 10 kOhm | residual, 10 kOhm | code, 320 kOhm | residual, 320 kOhm |
|---|---|---|---|---|
| 1 | 150 | 33.1 nA | 16 | 18.6 nA |
| 2 | 147 | 19.4 nA | 16 | 2.9 nA |
| 3 | 144 | 29.4 nA | 16 | 29.8 nA |
| 4 | 149 | 5.5 nA | 16 | 14.0 nA |
| 5 | 144 | 12.8 nA | 16 | 29.9 nA |
| 6 | 145 | 19.0 nA | 16 | 39.7 nA |
| 7 | 150 | 23.2 nA | 16 | 36.0 nA |
| 8 | 150 | 21.2 nA | 16 | 1.2 nA |
| 9 | 145 | 28.7 nA | 16 | 41.5 nA |
| 10 | 148 | 21.7 nA | 16 | 25.8 nA |
| 11 | 146 | 11.8 nA | 15 | 75.3 nA |
| 12 | 145 | 24.2 nA | 16 | 28.4 nA |
| 13 | 148 | 23.0 nA | 16 | 10.2 nA |
| 14 | 145 | 15.8 nA | 16 | 30.7 nA |
| 15 | 145 | 3.3 nA | 16 | 26.1 nA |
| 16 | 143 | 30.4 nA | 15 | 56.0 nA |
| 17 | 148 | 28.5 nA | 16 | 9.3 nA |
| 18 | 147 | 24.6 nA | 16 | 25.2 nA |
| 19 | 143 | 14.8 nA | 16 | 34.1 nA |
| 20 | 147 | 3.0 nA | 16 | 32.3 nA |

## Count

The count bench: ones of the feedback actually applied in 256 cycles, from the bench's post, with the IDAC off and 1.000 uA from a bench current source (transistors, schematic with the IDAC array extracted). The budget is every count within 190 to 194, and a count outside it is marked as a miss.

| sample | count |
|---|---|
| 1 | 191 |
| 2 | 193 |
| 3 | 191 |
| 4 | 192 |
| 5 | 191 |
| 6 | 193 |
| 7 | 191 |
| 8 | 193 |
| 9 | 192 |
| 10 | 191 |
| 11 | 192 |
| 12 | 192 |
| 13 | 192 |
| 14 | 193 |
| 15 | 191 |
| 16 | 192 |
| 17 | 192 |
| 18 | 193 |
| 19 | 193 |
| 20 | 193 |

No count lies outside 190 to 194.

## Feedback DAC

The fbdac bench: the source and sink currents into the virtual ground held at VREF (transistors, schematic with the IDAC array extracted). σ is the standard deviation over the samples that gave a result.

| sample | source (uA) | sink (uA) |
|---|---|---|
| 1 | 1.9897 | 1.9921 |
| 2 | 1.9928 | 1.9976 |
| 3 | 2.0005 | 2.0115 |
| 4 | 2.0127 | 2.0007 |
| 5 | 2.0152 | 2.0224 |
| 6 | 2.0169 | 2.0106 |
| 7 | 1.9943 | 1.9999 |
| 8 | 1.9969 | 2.0152 |
| 9 | 2.0038 | 1.9792 |
| 10 | 1.9846 | 1.9998 |
| 11 | 1.9852 | 1.9753 |
| 12 | 2.0006 | 2.0016 |
| 13 | 1.9972 | 1.9813 |
| 14 | 1.9903 | 1.9912 |
| 15 | 1.9947 | 1.9923 |
| 16 | 2.0045 | 1.9820 |
| 17 | 1.9817 | 1.9863 |
| 18 | 1.9938 | 2.0215 |
| 19 | 1.9828 | 1.9871 |
| 20 | 1.9761 | 1.9727 |
| min | 1.9761 | 1.9727 |
| max | 2.0169 | 2.0224 |
| σ | 0.0112 | 0.0148 |

## Channel

The channel bench over 5 samples, because each run simulates about 750 clock cycles of the whole channel: the calibrated code at 10 kOhm, both 256-cycle counts around the -10 % gas step, the error of their difference against the ideal in counts, and the resistance change read (transistors, schematic with the IDAC array extracted). The model beside the transistors in this bench is left out here.

| sample | code | count1 | count2 | count error | change read |
|---|---|---|---|---|---|
| 1 | 150 | 125 | 230 | 1.081 | -9.887 % |
| 2 | 147 | 127 | 229 | 1.142 | -9.791 % |
| 3 | 144 | 124 | 226 | 0.310 | -10.004 % |
| 4 | 149 | 129 | 234 | 0.967 | -9.909 % |
| 5 | 144 | 127 | 228 | 1.379 | -9.886 % |

## Model

The model bench (`python3 -m colmox.model_sample`) runs each sample's block simulations, the same that give the channel bench's model its parameters, and then the model without noise. It counts 1.000 uA from a bench current source with the IDAC off over 256 cycles, as the count bench does, then calibrates at 10 kOhm and converts before and after a -10 % step, as the channel bench does. The table gives the feedback DAC levels that it took, its count (a miss outside 190 to 194), and its code, counts, count error and change read (model, on block simulations of the schematic with the IDAC array extracted).

| sample | source (uA) | sink (uA) | count, 1.000 uA | code | count1 | count2 | count error | change read |
|---|---|---|---|---|---|---|---|---|
| 1 | 1.9897 | 1.9921 | 192 | 148 | 128 | 233 | 0.371 | -9.979 % |
| 2 | 1.9928 | 1.9976 | 192 | 145 | 131 | 234 | 0.512 | -9.961 % |
| 3 | 2.0005 | 2.0115 | 191 | 148 | 126 | 230 | 1.247 | -9.912 % |
| 4 | 2.0127 | 2.0007 | 192 | 142 | 126 | 226 | 0.837 | -9.932 % |
| 5 | 2.0152 | 2.0224 | 191 | 146 | 128 | 230 | 2.361 | -9.842 % |
| 6 | 2.0169 | 2.0106 | 192 | 149 | 131 | 235 | 1.700 | -9.806 % |
| 7 | 1.9943 | 1.9999 | 192 | 145 | 127 | 230 | 0.207 | -10.000 % |
| 8 | 1.9969 | 2.0152 | 191 | 144 | 130 | 232 | 0.667 | -9.945 % |
| 9 | 2.0038 | 1.9792 | 193 | 147 | 128 | 232 | 0.144 | -9.954 % |
| 10 | 1.9846 | 1.9998 | 192 | 148 | 127 | 232 | 0.169 | -9.989 % |
| 11 | 1.9852 | 1.9753 | 193 | 150 | 128 | 235 | 1.359 | -10.028 % |
| 12 | 2.0006 | 2.0016 | 192 | 147 | 126 | 229 | 0.960 | -9.887 % |
| 13 | 1.9972 | 1.9813 | 193 | 147 | 129 | 233 | 0.121 | -9.945 % |
| 14 | 1.9903 | 1.9912 | 192 | 142 | 127 | 229 | 0.820 | -10.101 % |
| 15 | 1.9947 | 1.9923 | 192 | 143 | 132 | 234 | 0.374 | -9.988 % |
| 16 | 2.0045 | 1.9820 | 193 | 145 | 126 | 229 | 0.038 | -10.010 % |
| 17 | 1.9817 | 1.9863 | 192 | 144 | 129 | 232 | 0.872 | -10.043 % |
| 18 | 1.9938 | 2.0215 | 191 | 146 | 128 | 231 | 0.778 | -9.929 % |
| 19 | 1.9828 | 1.9871 | 192 | 148 | 126 | 232 | 0.969 | -10.084 % |
| 20 | 1.9761 | 1.9727 | 193 | 148 | 128 | 233 | 0.516 | -9.979 % |

No count lies outside 190 to 194.

## What signoff sim printed

```
signoff sim signoff/colmox.toml calib --corner tt --samples 20 --at rbase=10e3,320e3
calib tt rbase=10000.0: t_done=0.000217, level=0..1.8, cal_code=146, i_sensor=1.4618e-05, i_idac=1.4602e-05, settled=8.6047e-05, t_open=1.3502e-05..0.0001855, t_next=5.6502e-05..0.0001855, start_offset=-0.016537..0.0065218, step1_code=128, step1_kept=1, step1_sns_bot_mv=6.4358, step2_code=192, step2_kept=0, step2_sns_bot_mv=-16.623, step3_code=160, step3_kept=0, step3_sns_bot_mv=-5.0061, step4_code=144, step4_kept=1, step4_sns_bot_mv=0.72618, step5_code=152, step5_kept=0, step5_sns_bot_mv=-2.1542, step6_code=148, step6_kept=0, step6_sns_bot_mv=-0.71226, step7_code=146, step7_kept=1, step7_sns_bot_mv=0.0089656 and 5 more
calib tt rbase=320000.0: t_done=0.000132, level=0..1.8, cal_code=16, i_sensor=1.5712e-06, i_idac=1.6001e-06, settled=-0.00016783, t_open=1.3502e-05..0.0001125, t_next=2.0502e-05..0.0001125, start_offset=-0.079487..-0.00018732, step1_code=128, step1_kept=0, step1_sns_bot_mv=-79.319, step2_code=64, step2_kept=0, step2_sns_bot_mv=-27.376, step3_code=32, step3_kept=0, step3_sns_bot_mv=-8.8232, step4_code=16, step4_kept=1, step4_sns_bot_mv=-0.019487, step5_code=24, step5_kept=0, step5_sns_bot_mv=-4.4242, step6_code=20, step6_kept=0, step6_sns_bot_mv=-2.2262, step7_code=18, step7_kept=0, step7_sns_bot_mv=-1.1191 and 5 more
calib tt rbase=10000.0 mismatch: t_done=0.000162..0.000282(sigma 2.93e-05), level=0..1.8(sigma 0.854), cal_code=143..150(sigma 2.28), i_sensor=1.4215e-05..1.5022e-05(sigma 2.15e-07), i_idac=1.42e-05..1.5046e-05(sigma 2.22e-07), settled=-0.00088503..0.00167(sigma 0.000741), t_open=1.3502e-05..0.0002415(sigma 5.55e-05), t_next=5.6502e-05..0.0002415(sigma 4.82e-05), start_offset=-0.017599..0.008494(sigma 0.00631), step1_code=128, step1_kept=1, step1_sns_bot_mv=5.222..8.1131(sigma 0.856), step2_code=192, step2_kept=0, step2_sns_bot_mv=-17.67..-15.13(sigma 0.802), step3_code=160, step3_kept=0, step3_sns_bot_mv=-6.0587..-3.5688(sigma 0.797), step4_code=144, step4_kept=0..1(sigma 0.308), step4_sns_bot_mv=-0.3582..2.2025(sigma 0.823), step5_code=136..152(sigma 4.92), step5_kept=0..1(sigma 0.308), step5_sns_bot_mv=-2.8804..2.5322(sigma 1.51), step6_code=140..148(sigma 2.46), step6_kept=0..1(sigma 0.51), step6_sns_bot_mv=-1.4334..1.0936(sigma 0.841), step7_code=142..150(sigma 2.55), step7_kept=0..1(sigma 0.51), step7_sns_bot_mv=-0.72155..0.38024(sigma 0.409) and 5 more
calib tt rbase=320000.0 mismatch: t_done=0.000129..0.000247(sigma 3.46e-05), level=0..1.8(sigma 0.708), cal_code=15..16(sigma 0.308), i_sensor=1.5539e-06..1.5856e-06(sigma 8.61e-09), i_idac=1.4919e-06..1.6209e-06(sigma 3.18e-08), settled=-0.00077286..0.0019191(sigma 0.00078), t_open=1.3502e-05..0.0002065(sigma 4.12e-05), t_next=2.0502e-05..0.0002065(sigma 3.96e-05), start_offset=-0.088416..0.0056623(sigma 0.0258), step1_code=128, step1_kept=0, step1_sns_bot_mv=-89.339..-73.317(sigma 4.65), step2_code=64, step2_kept=0, step2_sns_bot_mv=-29.047..-26.093(sigma 0.829), step3_code=32, step3_kept=0, step3_sns_bot_mv=-9.4343..-8.4522(sigma 0.332), step4_code=16, step4_kept=0..1(sigma 0.308), step4_sns_bot_mv=-0.75574..-0.010986(sigma 0.209), step5_code=8..24(sigma 4.92), step5_kept=0..1(sigma 0.308), step5_sns_bot_mv=-4.6914..3.8172(sigma 2.52), step6_code=12..20(sigma 2.46), step6_kept=0..1(sigma 0.308), step6_sns_bot_mv=-2.3649..1.6459(sigma 1.19), step7_code=14..18(sigma 1.23), step7_kept=0..1(sigma 0.308), step7_sns_bot_mv=-1.1949..0.51567(sigma 0.502) and 5 more
row residual, met on the schematic: 28.912 nA (at most 100) at tt rbase=320000.0; 2 values from 16.67 to 28.912
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, colmox_ref_mirror, colmox_bias, colmox_idac_decode and 9 more; runs in build/mismatch/calib/spec
```

```
signoff sim signoff/colmox.toml count --corner tt --samples 20
count tt: t_src=1.3502e-05, fb_start=1.35e-05, t_done=0.000269, level=0..1.8, seq_ones=192, ones=192, xp_move_mv=6.6367, xn_move_mv=6.3231, source_ua=2.0006, sink_ua=1.9996
count tt mismatch: t_src=1.3502e-05, fb_start=1.35e-05, t_done=0.000269, level=0..1.8(sigma 0.823), seq_ones=191..193(sigma 0.826), ones=191..193(sigma 0.826), xp_move_mv=4.73..11.521(sigma 1.97), xn_move_mv=3.6541..11.166(sigma 2.08), source_ua=1.9776..2.0191(sigma 0.0114), sink_ua=1.9692..2.0202(sigma 0.0155)
row count_tt, met on the schematic: 192 counts (at least 191, at most 193) at tt
row count, met on the schematic: 192 counts (at least 190, at most 194) at tt
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, colmox_ref_mirror, colmox_bias, colmox_idac_decode and 9 more; runs in build/mismatch/count/spec
```

```
signoff sim signoff/colmox.toml fbdac --corner tt --samples 20
fbdac tt: forced_a=2.001e-06, sink_a=-1.9997e-06, source_a=2.0008e-06, leak_a=-1.7227e-11, source_ua=2.0008, sink_ua=1.9997, forced_ua=2.0011, leakage_na=0.017227
fbdac tt mismatch: forced_a=1.9763e-06..2.0171e-06(sigma 1.12e-08), sink_a=-2.0225e-06..-1.9727e-06(sigma 1.48e-08), source_a=1.9761e-06..2.0169e-06(sigma 1.12e-08), leak_a=-1.7228e-11..-1.7226e-11(sigma 5.71e-16), source_ua=1.9761..2.0169(sigma 0.0112), sink_ua=1.9727..2.0224(sigma 0.0148), forced_ua=1.9763..2.0172(sigma 0.0112), leakage_na=0.017226..0.017228(sigma 5.73e-07)
row fbdac_source_tt, met on the schematic: 2.00085 uA (at least 1.994, at most 2.006) at tt
row fbdac_source, met on the schematic: 2.00085 uA (at least 1.984, at most 2.016) at tt
row fbdac_sink_tt, met on the schematic: 1.99972 uA (at least 1.994, at most 2.006) at tt
row fbdac_sink, met on the schematic: 1.99972 uA (at least 1.984, at most 2.016) at tt
row fbdac_source_samples, met on the schematic: 1.97609 uA (at least 1.96, at most 2.04) at tt sample 20; 20 values from 1.9761 to 2.0169
row fbdac_sink_samples, met on the schematic: 1.97267 uA (at least 1.96, at most 2.04) at tt sample 20; 20 values from 1.9727 to 2.0224
Not a sign-off. Schematic of colmox_ref_mirror, colmox_bias, colmox_retime, colmox_fbdac, colmox_idac_decode and 1 more; runs in build/mismatch/fbdac/spec
```

```
signoff sim benches/mismatch.toml model_sample --corner tt --samples 20
model_sample tt mismatch: source_ua=1.9761..2.0169(sigma 0.0112), sink_ua=1.9727..2.0224(sigma 0.0148), ota_gain_db=83.912..84.27(sigma 0.112), ota_gm_us=167.63..186.91(sigma 4.68), c_int_pf=19.928..19.945(sigma 0.00476), leakage_na=0.017226..0.017228(sigma 5.73e-07), comparator_offset_mv=-10.8..7.3(sigma 4.65), top_follow_uv=-2028.4..-1203(sigma 189), idac_follow_na=-4.6539..-3.1993(sigma 0.391), idac_code150_ua=14.853..15.086(sigma 0.0558), vdac12_v=1.0418..1.0486(sigma 0.00196), ones=191..193(sigma 0.686), cal_code=142..150(sigma 2.29), count1=126..132(sigma 1.82), count2=226..235(sigma 2.31), ideal_counts=100.84..105.7(sigma 1.39), error_counts=0.038483..2.3611(sigma 0.587), dr_pct=-10.101..-9.8058(sigma 0.0726)
row model_count_samples, met on the schematic: 191 counts (at least 190, at most 194) at tt sample 3; 20 values from 191 to 193
row model_step_samples, met on the schematic: 2.36107 counts (at most 3) at tt sample 5; 20 values from 0.038483 to 2.3611
Not a sign-off. Schematic of colmox_idac_decode, colmox_idac_switch, colmox_ref_mirror, colmox_bias, colmox_fbdac and 7 more; runs in build/mismatch/model_sample/spec
```

```
signoff sim benches/mismatch.toml channel --corner tt --samples 5
channel tt: rbase_ohm=10000, gas=0.11111, cpu_s=522.99, sim_cycles=749, t_done1=0.000474, t_done2=0.000746, level=0, cal_code=146, count1=130, count2=233, vsensor1=0.14629, int_min1=0.79429, int_max1=1.008, int_min2=0.78463, int_max2=0.9285, t_src1=0.0002185, fb_start1=0.0002185, ideal_counts=104.03, error_counts=1.0298, dr_pct=-9.9096, int_min=0.78463, int_max=1.008, cpu_s_per_cycle=0.69825, idac_wander_na=0.91137, idac_follow_na=-0.56351, top_follow_uv=-827.1, model_cal_code=146, model_count1=130, model_count2=233, count_diff=0 and 11 more
channel tt mismatch: rbase_ohm=10000, gas=0.11111, cpu_s=501.82..626.44(sigma 48.4), sim_cycles=694..770(sigma 38.4), t_done1=0.000419..0.000495(sigma 3.84e-05), t_done2=0.000691..0.000767(sigma 3.84e-05), level=0, cal_code=144..150(sigma 2.77), count1=124..129(sigma 1.95), count2=226..234(sigma 2.97), vsensor1=0.14387..0.14918(sigma 0.00267), int_min1=0.78765..0.8019(sigma 0.00515), int_max1=1.0054..1.0153(sigma 0.00431), int_min2=0.7853..0.7894(sigma 0.00159), int_max2=0.92542..0.93475(sigma 0.00374), t_src1=0.0001635..0.0002395(sigma 3.84e-05), fb_start1=0.0001635..0.0002395(sigma 3.84e-05), ideal_counts=102.31..106.08(sigma 1.9), error_counts=0.3098..1.3791(sigma 0.402), dr_pct=-10.004..-9.7907(sigma 0.0759), int_min=0.7853..0.7894(sigma 0.00157), int_max=1.0054..1.0153(sigma 0.00431), cpu_s_per_cycle=0.6809..0.82228(sigma 0.0608), idac_wander_na=0.72307..0.96276(sigma 0.0926), idac_follow_na=-0.65099..-0.54564(sigma 0.0454), top_follow_uv=-925.85..-767.88(sigma 66.2), model_cal_code=142..148(sigma 2.49), model_count1=82..152(sigma 26.9), model_count2=183..255(sigma 27.5), count_diff=9..51(sigma 17.7) and 11 more
row channel_tt, met on the schematic: 1.02983 counts (at most 2) at tt
row channel, met on the schematic: 1.02983 counts (at most 3) at tt
row model_agreement, met on the schematic: 0 counts (at most 2) at tt
row idac_wander, met on the schematic: 0.911372 nA (at most 10) at tt
row channel_samples, met on the schematic: 1.37906 counts (at most 3) at tt sample 5; 5 values from 0.3098 to 1.3791
Not a sign-off. Schematic of colmox_idac_decode, colmox_idac_switch, colmox_ref_mirror, colmox_bias, colmox_fbdac and 7 more; runs in build/mismatch/channel/spec
```
