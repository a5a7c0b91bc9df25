# Calibration, count, feedback DAC, channel and model over mismatch

The calib, count and fbdac benches ran over 20 fixed-seed mismatch samples at tt, the channel bench over 5, and the model over the same 20 samples with each sample's block parameters. Every transistor bench runs on the schematics with the IDAC unit array extracted from its layout (capacitance only), as in CI, and the model's block simulations use that same view. These runs are outside CI, and no other corner was run.

Sample N is seed N, and a deck hands out its draws to its devices in netlist order, so a sample is the same circuit only where the same deck runs. The model's feedback DAC levels therefore match the fbdac bench's sample by sample, because the model's block simulation of the feedback DAC is that deck. The calib, count and channel decks hold more devices and draw other values from the same seed, so their tables compare with the others as spreads.

Under `--samples`, signoff sim also runs each transistor bench once without mismatch for its nominal rows. Those runs are in the printed lines but not in the tables. A run that gave no figure says "no result", and its cause is in the printed lines.

Made by `make mismatch` (`python3 -m colmox.records mismatch`) on commit c5d6a89, as one `signoff sim` for each bench. This page was then written again by `python3 -m colmox.records mismatch --collect` from that run's folders and the lines it kept, simulating nothing.

## Calibration

The calib bench at 10 kOhm and 320 kOhm: the calibrated code and its residual (transistors, schematic with the IDAC array extracted).

| sample | code, 10 kOhm | residual, 10 kOhm | code, 320 kOhm | residual, 320 kOhm |
|---|---|---|---|---|
| 1 | 144 | 6.6 nA | 16 | 44.3 nA |
| 2 | 150 | 35.2 nA | 16 | 12.4 nA |
| 3 | 142 | 24.7 nA | 15 | 42.7 nA |
| 4 | 149 | 29.0 nA | 16 | 24.3 nA |
| 5 | 147 | 0.9 nA | 16 | 40.5 nA |
| 6 | 146 | 30.4 nA | 16 | 9.9 nA |
| 7 | 151 | 1.9 nA | 16 | 13.4 nA |
| 8 | 144 | 13.9 nA | 15 | 47.5 nA |
| 9 | 147 | 7.6 nA | 16 | 5.4 nA |
| 10 | 147 | 23.8 nA | 16 | 32.1 nA |
| 11 | 149 | 16.2 nA | 16 | 0.8 nA |
| 12 | 147 | 20.0 nA | 16 | 10.3 nA |
| 13 | 148 | 13.3 nA | 16 | 9.2 nA |
| 14 | 146 | 17.2 nA | 16 | 38.2 nA |
| 15 | 147 | 13.1 nA | 16 | 16.0 nA |
| 16 | 145 | 2.1 nA | 16 | 32.7 nA |
| 17 | 149 | 27.1 nA | 16 | 15.8 nA |
| 18 | 147 | 24.8 nA | 16 | 38.2 nA |
| 19 | 145 | 16.2 nA | 16 | 27.6 nA |
| 20 | 147 | 11.2 nA | 16 | 36.3 nA |

## Count

The count bench: ones of the feedback actually applied in 256 cycles, from the bench's post, with the IDAC off and 1.000 uA from a bench current source (transistors, schematic with the IDAC array extracted). The budget is every count within 190 to 194, and a count outside it is marked as a miss.

| sample | count |
|---|---|
| 1 | 193 |
| 2 | 192 |
| 3 | 190 |
| 4 | 193 |
| 5 | 190 |
| 6 | 192 |
| 7 | 192 |
| 8 | 191 |
| 9 | 193 |
| 10 | 192 |
| 11 | 193 |
| 12 | 193 |
| 13 | 193 |
| 14 | 192 |
| 15 | 192 |
| 16 | 192 |
| 17 | 192 |
| 18 | 191 |
| 19 | 191 |
| 20 | 191 |

No count lies outside 190 to 194.

## Feedback DAC

The fbdac bench: the source and sink currents into the virtual ground held at VREF (transistors, schematic with the IDAC array extracted). σ is the standard deviation over the samples that gave a result.

| sample | source (uA) | sink (uA) |
|---|---|---|
| 1 | 2.0013 | 1.9857 |
| 2 | 1.9716 | 1.9810 |
| 3 | 2.0195 | 2.0109 |
| 4 | 1.9678 | 1.9763 |
| 5 | 2.0114 | 2.0059 |
| 6 | 2.0440 | 2.0082 |
| 7 | 1.9858 | 1.9663 |
| 8 | 2.0267 | 2.0419 |
| 9 | 2.0218 | 2.0130 |
| 10 | 1.9753 | 1.9880 |
| 11 | 2.0050 | 2.0122 |
| 12 | 1.9960 | 1.9927 |
| 13 | 1.9695 | 1.9656 |
| 14 | 1.9875 | 1.9795 |
| 15 | 2.0043 | 2.0007 |
| 16 | 2.0204 | 1.9820 |
| 17 | 1.9827 | 1.9735 |
| 18 | 2.0077 | 2.0009 |
| 19 | 2.0251 | 2.0213 |
| 20 | 2.0122 | 2.0002 |
| min | 1.9678 | 1.9656 |
| max | 2.0440 | 2.0419 |
| σ | 0.0217 | 0.0197 |

## Channel

The channel bench over 5 samples, because each run simulates about 750 clock cycles of the whole channel: the calibrated code at 10 kOhm, both 256-cycle counts around the -10 % gas step, the error of their difference against the ideal in counts, and the resistance change read (transistors, schematic with the IDAC array extracted). The model beside the transistors in this bench is left out here.

| sample | code | count1 | count2 | count error | change read |
|---|---|---|---|---|---|
| 1 | 144 | 128 | 231 | 0.427 | -10.053 % |
| 2 | 150 | 124 | 230 | 0.268 | -9.981 % |
| 3 | 142 | 130 | 231 | 1.635 | -9.982 % |
| 4 | 149 | 126 | 231 | 1.117 | -9.938 % |
| 5 | 147 | 128 | 231 | 2.268 | -9.868 % |

## Model

The model bench (`python3 -m colmox.model_sample`) runs each sample's block simulations, the same that give the channel bench's model its parameters, and then the model without noise. It counts 1.000 uA from a bench current source with the IDAC off over 256 cycles, as the count bench does, then calibrates at 10 kOhm and converts before and after a -10 % step, as the channel bench does. The table gives the feedback DAC levels that it took, its count (a miss outside 190 to 194), and its code, counts, count error and change read (model, on block simulations of the schematic with the IDAC array extracted).

| sample | source (uA) | sink (uA) | count, 1.000 uA | code | count1 | count2 | count error | change read |
|---|---|---|---|---|---|---|---|---|
| 1 | 2.0013 | 1.9857 | 192 | 148 | 125 | 229 | 0.133 | -9.922 % |
| 2 | 1.9716 | 1.9810 | 192 | 149 | 130 | 236 | 0.522 | -9.985 % |
| 3 | 2.0195 | 2.0109 | 192 | 147 | 129 | 232 | 1.821 | -9.858 % |
| 4 | 1.9678 | 1.9763 | 192 | 149 | 126 | 231 | 0.810 | -9.938 % |
| 5 | 2.0114 | 2.0059 | 192 | 148 | 129 | 234 | 0.884 | -9.970 % |
| 6 | 2.0440 | 2.0082 | 192 | 145 | 126 | 229 | 1.125 | -10.010 % |
| 7 | 1.9858 | 1.9663 | 193 | 148 | 127 | 233 | 1.221 | -10.074 % |
| 8 | 2.0267 | 2.0419 | 190 | 144 | 127 | 228 | 2.193 | -9.886 % |
| 9 | 2.0218 | 2.0130 | 191 | 144 | 129 | 231 | 0.996 | -9.955 % |
| 10 | 1.9753 | 1.9880 | 192 | 144 | 128 | 231 | 0.932 | -10.053 % |
| 11 | 2.0050 | 2.0122 | 191 | 144 | 129 | 232 | 0.289 | -10.043 % |
| 12 | 1.9960 | 1.9927 | 192 | 146 | 131 | 235 | 0.126 | -9.987 % |
| 13 | 1.9695 | 1.9656 | 193 | 148 | 125 | 230 | 1.419 | -10.008 % |
| 14 | 1.9875 | 1.9795 | 193 | 146 | 130 | 234 | 0.734 | -9.996 % |
| 15 | 2.0043 | 2.0007 | 192 | 149 | 130 | 235 | 0.559 | -9.900 % |
| 16 | 2.0204 | 1.9820 | 193 | 144 | 127 | 229 | 0.390 | -9.975 % |
| 17 | 1.9827 | 1.9735 | 193 | 149 | 128 | 234 | 1.338 | -10.004 % |
| 18 | 2.0077 | 2.0009 | 192 | 143 | 128 | 230 | 0.804 | -10.027 % |
| 19 | 2.0251 | 2.0213 | 191 | 144 | 131 | 233 | 1.329 | -9.936 % |
| 20 | 2.0122 | 2.0002 | 192 | 144 | 131 | 234 | 0.538 | -10.023 % |

No count lies outside 190 to 194.

## What signoff sim printed

```
signoff sim signoff/colmox.toml calib --corner tt --samples 20 --at rbase=10e3,320e3
calib tt rbase=10000.0: t_done=0.000216, level=0..1.8, cal_code=146, i_sensor=1.4619e-05, i_idac=1.4603e-05, settled=8.0253e-05, t_open=1.3502e-05..0.0001855, t_next=5.6502e-05..0.0001855, start_offset=-0.01659..0.0065406, step1_code=128, step1_kept=1, step1_sns_bot_mv=6.4603, step2_code=192, step2_kept=0, step2_sns_bot_mv=-16.67, step3_code=160, step3_kept=0, step3_sns_bot_mv=-5.0329, step4_code=144, step4_kept=1, step4_sns_bot_mv=0.71363, step5_code=152, step5_kept=0, step5_sns_bot_mv=-2.1641, step6_code=148, step6_kept=0, step6_sns_bot_mv=-0.73395, step7_code=146, step7_kept=1, step7_sns_bot_mv=-0.012831 and 5 more
calib tt rbase=320000.0: t_done=0.000132, level=0..1.8, cal_code=16, i_sensor=1.5712e-06, i_idac=1.6003e-06, settled=-0.00016885, t_open=1.3502e-05..0.0001125, t_next=2.0502e-05..0.0001125, start_offset=-0.079501..-0.00019023, step1_code=128, step1_kept=0, step1_sns_bot_mv=-79.332, step2_code=64, step2_kept=0, step2_sns_bot_mv=-27.387, step3_code=32, step3_kept=0, step3_sns_bot_mv=-8.8293, step4_code=16, step4_kept=1, step4_sns_bot_mv=-0.021382, step5_code=24, step5_kept=0, step5_sns_bot_mv=-4.4254, step6_code=20, step6_kept=0, step6_sns_bot_mv=-2.2295, step7_code=18, step7_kept=0, step7_sns_bot_mv=-1.1223 and 5 more
calib tt rbase=10000.0 mismatch: t_done=0.00017..0.000266(sigma 2.53e-05), level=0..1.8(sigma 0.855), cal_code=142..151(sigma 2.18), i_sensor=1.4409e-05..1.4993e-05(sigma 1.86e-07), i_idac=1.4395e-05..1.4996e-05(sigma 1.92e-07), settled=-0.0014691..0.0013141(sigma 0.000721), t_open=1.3502e-05..0.0002255(sigma 5.49e-05), t_next=5.6502e-05..0.0002255(sigma 4.75e-05), start_offset=-0.017172..0.0083899(sigma 0.00628), step1_code=128, step1_kept=1, step1_sns_bot_mv=5.0551..8.0334(sigma 0.764), step2_code=192, step2_kept=0, step2_sns_bot_mv=-18.124..-14.491(sigma 0.882), step3_code=160, step3_kept=0, step3_sns_bot_mv=-6.4645..-3.2178(sigma 0.789), step4_code=144, step4_kept=0..1(sigma 0.224), step4_sns_bot_mv=-0.69503..2.4103(sigma 0.765), step5_code=136..152(sigma 3.58), step5_kept=0..1(sigma 0.224), step5_sns_bot_mv=-2.8707..2.1381(sigma 1.09), step6_code=140..148(sigma 1.79), step6_kept=0..1(sigma 0.489), step6_sns_bot_mv=-1.4356..1.0367(sigma 0.698), step7_code=142..150(sigma 2.2), step7_kept=0..1(sigma 0.503), step7_sns_bot_mv=-0.73201..0.36265(sigma 0.402) and 5 more
calib tt rbase=320000.0 mismatch: t_done=0.000128..0.000246(sigma 3.47e-05), level=0..1.8(sigma 0.708), cal_code=15..16(sigma 0.308), i_sensor=1.562e-06..1.5865e-06(sigma 6.95e-09), i_idac=1.5231e-06..1.6166e-06(sigma 2.62e-08), settled=-0.0013452..0.0014126(sigma 0.000733), t_open=1.3502e-05..0.0002055(sigma 4.13e-05), t_next=2.0502e-05..0.0002055(sigma 3.98e-05), start_offset=-0.087344..0.0052136(sigma 0.0256), step1_code=128, step1_kept=0, step1_sns_bot_mv=-86.65..-73.144(sigma 3.96), step2_code=64, step2_kept=0, step2_sns_bot_mv=-28.767..-26.174(sigma 0.75), step3_code=32, step3_kept=0, step3_sns_bot_mv=-9.2862..-8.4142(sigma 0.252), step4_code=16, step4_kept=0..1(sigma 0.308), step4_sns_bot_mv=-0.56803..-0.015206(sigma 0.165), step5_code=8..24(sigma 4.92), step5_kept=0..1(sigma 0.308), step5_sns_bot_mv=-4.6788..3.8011(sigma 2.5), step6_code=12..20(sigma 2.46), step6_kept=0..1(sigma 0.308), step6_sns_bot_mv=-2.3834..1.6125(sigma 1.18), step7_code=14..18(sigma 1.23), step7_kept=0..1(sigma 0.308), step7_sns_bot_mv=-1.1804..0.51156(sigma 0.501) and 5 more
row residual, met on the schematic: 29.11 nA (at most 100) at tt rbase=320000.0; 2 values from 15.62 to 29.11
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, colmox_bias, colmox_idac_decode, colmox_idac_switch and 8 more; runs in build/mismatch/calib/spec
```

```
signoff sim signoff/colmox.toml count --corner tt --samples 20
count tt: t_src=1.3502e-05, fb_start=1.35e-05, t_done=0.000269, level=0..1.8, seq_ones=192, ones=192, xp_move_mv=6.6921, xn_move_mv=6.299, source_ua=2.0008, sink_ua=1.9998
count tt mismatch: t_src=1.3502e-05, fb_start=1.35e-05, t_done=0.000269..0.000269(sigma 4.7e-11), level=0..1.8(sigma 0.814), seq_ones=190..193(sigma 0.968), ones=190..193(sigma 0.968), xp_move_mv=0.26581..14.114(sigma 3.34), xn_move_mv=2.6877..11.108(sigma 2.22), source_ua=1.9568..2.0415(sigma 0.0222), sink_ua=1.9618..2.0367(sigma 0.0203)
row count_tt, met on the schematic: 192 counts (at least 191, at most 193) at tt
row count, met on the schematic: 192 counts (at least 190, at most 194) at tt
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, colmox_bias, colmox_idac_decode, colmox_idac_switch and 8 more; runs in build/mismatch/count/spec
```

```
signoff sim signoff/colmox.toml fbdac --corner tt --samples 20
fbdac tt: forced_a=2.0012e-06, sink_a=-1.9999e-06, source_a=2.001e-06, leak_a=-1.7227e-11, source_ua=2.0011, sink_ua=1.9999, forced_ua=2.0013, leakage_na=0.017227
fbdac tt mismatch: forced_a=1.968e-06..2.0441e-06(sigma 2.17e-08), sink_a=-2.0419e-06..-1.9657e-06(sigma 1.97e-08), source_a=1.9678e-06..2.0439e-06(sigma 2.17e-08), leak_a=-1.7228e-11..-1.7225e-11(sigma 7.2e-16), source_ua=1.9678..2.044(sigma 0.0217), sink_ua=1.9656..2.0419(sigma 0.0197), forced_ua=1.968..2.0441(sigma 0.0217), leakage_na=0.017225..0.017228(sigma 7.31e-07)
row fbdac_source_tt, met on the schematic: 2.00105 uA (at least 1.994, at most 2.006) at tt
row fbdac_source, met on the schematic: 2.00105 uA (at least 1.984, at most 2.016) at tt
row fbdac_sink_tt, met on the schematic: 1.99991 uA (at least 1.994, at most 2.006) at tt
row fbdac_sink, met on the schematic: 1.99991 uA (at least 1.984, at most 2.016) at tt
row fbdac_source_samples, missed on the schematic: 2.04395 uA (at least 1.96, at most 2.04) at tt sample 6; 20 values from 1.9678 to 2.044, 1 outside
row fbdac_sink_samples, missed on the schematic: 2.04189 uA (at least 1.96, at most 2.04) at tt sample 8; 20 values from 1.9656 to 2.0419, 1 outside
Not a sign-off. Schematic of colmox_bias, colmox_retime, colmox_fbdac, colmox_idac_decode, colmox_idac_switch; runs in build/mismatch/fbdac/spec
signoff sim exited with 1
```

```
signoff sim benches/mismatch.toml model_sample --corner tt --samples 20
model_sample tt mismatch: source_ua=1.9678..2.044(sigma 0.0217), sink_ua=1.9656..2.0419(sigma 0.0197), ota_gain_db=83.908..84.235(sigma 0.0907), ota_gm_us=171.62..187.03(sigma 4.03), c_int_pf=19.93..19.948(sigma 0.0038), leakage_na=0.017225..0.017228(sigma 7.31e-07), comparator_offset_mv=-10.8..7.3(sigma 4.65), top_follow_uv=-1798.8..-1262.1(sigma 165), idac_follow_na=-5.624..-4.2861(sigma 0.424), idac_code150_ua=14.782..15.189(sigma 0.122), vdac12_v=1.0435..1.0489(sigma 0.00148), ones=190..193(sigma 0.795), cal_code=143..149(sigma 2.18), count1=125..131(sigma 1.92), count2=228..236(sigma 2.36), ideal_counts=102.07..105.88(sigma 1.05), error_counts=0.12589..2.1933(sigma 0.542), dr_pct=-10.074..-9.8583(sigma 0.0574)
row model_count_samples, met on the schematic: 190 counts (at least 190, at most 194) at tt sample 8; 20 values from 190 to 193
row model_step_samples, met on the schematic: 2.19327 counts (at most 3) at tt sample 8; 20 values from 0.12589 to 2.1933
Not a sign-off. Schematic of colmox_idac_decode, colmox_idac_switch, colmox_bias, colmox_fbdac, colmox_ota and 6 more; runs in build/mismatch/model_sample/spec
```

```
signoff sim benches/mismatch.toml channel --corner tt --samples 5
channel tt: rbase_ohm=10000, gas=0.11111, cpu_s=456.69, sim_cycles=748, t_done1=0.000473, t_done2=0.000745, level=0, cal_code=146, count1=129, count2=233, vsensor1=0.14628, int_min1=0.79391, int_max1=1.0083, int_min2=0.78468, int_max2=0.92847, t_src1=0.0002175, fb_start1=0.0002175, ideal_counts=104.02, error_counts=0.018172, dr_pct=-10.006, int_min=0.78468, int_max=1.0083, cpu_s_per_cycle=0.61055, idac_wander_na=6.3953, idac_follow_na=-1.3576, top_follow_uv=-833.63, model_cal_code=146, model_count1=130, model_count2=233, count_diff=1 and 11 more
channel tt mismatch: rbase_ohm=10000, gas=0.11111, cpu_s=423.42..530.11(sigma 48), sim_cycles=702..785(sigma 31.8), t_done1=0.000427..0.00051(sigma 3.18e-05), t_done2=0.000699..0.000782(sigma 3.18e-05), level=0, cal_code=142..150(sigma 3.36), count1=124..130(sigma 2.28), count2=230..231(sigma 0.447), vsensor1=0.14433..0.14944(sigma 0.0023), int_min1=0.78807..0.80734(sigma 0.00765), int_max1=1.007..1.0194(sigma 0.0049), int_min2=0.78459..0.78672(sigma 0.000914), int_max2=0.92734..0.93744(sigma 0.00405), t_src1=0.0001715..0.0002545(sigma 3.18e-05), fb_start1=0.0001715..0.0002545(sigma 3.18e-05), ideal_counts=102.64..106.27(sigma 1.63), error_counts=0.2677..2.2676(sigma 0.834), dr_pct=-10.053..-9.8678(sigma 0.0679), int_min=0.7846..0.78672(sigma 0.000913), int_max=1.007..1.0194(sigma 0.0049), cpu_s_per_cycle=0.55133..0.6753(sigma 0.0536), idac_wander_na=1.5405..6.3241(sigma 2.57), idac_follow_na=-1.6335..-1.1929(sigma 0.164), top_follow_uv=-973.98..-768.91(sigma 82.5), model_cal_code=147..149(sigma 0.837), model_count1=123..160(sigma 16), model_count2=230..255(sigma 12.3), count_diff=0..30(sigma 13.6) and 11 more
row channel_tt, met on the schematic: 0.0181715 counts (at most 2) at tt
row channel, met on the schematic: 0.0181715 counts (at most 3) at tt
row model_agreement, met on the schematic: 1 counts (at most 2) at tt
row idac_wander, met on the schematic: 6.39532 nA (at most 10) at tt
row channel_samples, met on the schematic: 2.26759 counts (at most 3) at tt sample 5; 5 values from 0.2677 to 2.2676
Not a sign-off. Schematic of colmox_idac_decode, colmox_idac_switch, colmox_bias, colmox_fbdac, colmox_ota and 6 more; runs in build/mismatch/channel/spec
```
