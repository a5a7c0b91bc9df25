# Calibration and count over mismatch

The calib bench at 10 kOhm and 320 kOhm and the count bench, each over 20 fixed-seed mismatch samples at tt, on the schematics with the IDAC unit array extracted from its layout (capacitance only), as in CI. These runs are outside CI. A run that gave no figure says so in the table, and its cause is in the printed lines below it. The count is the ones of the feedback actually applied, from the count bench's post.

Made by `make mismatch` (`python3 -m colmox.records mismatch`) on commit 54aacc3. This page was then written again by `python3 -m colmox.records mismatch --collect` from that run's folders and the lines it kept, simulating nothing.

| sample | code, 10 kOhm | residual, 10 kOhm | code, 320 kOhm | residual, 320 kOhm | count |
|---|---|---|---|---|---|
| 1 | 146 | 30.1 nA | 16 | 41.7 nA | 193 |
| 2 | 147 | 6.5 nA | 16 | 23.4 nA | 192 |
| 3 | 145 | 18.4 nA | 16 | 51.4 nA | 191 |
| 4 | 145 | 5.5 nA | 16 | 44.3 nA | 193 |
| 5 | 143 | 40.0 nA | 16 | 51.2 nA | 191 |
| 6 | 149 | 10.3 nA | 16 | 30.4 nA | 191 |
| 7 | 145 | 0.6 nA | 16 | 55.0 nA | 191 |
| 8 | 144 | 28.7 nA | 16 | 61.0 nA | 192 |
| 9 | 150 | 24.9 nA | 16 | 15.0 nA | 195 |
| 10 | 148 | 1.6 nA | 16 | 25.6 nA | 192 |
| 11 | 148 | 11.3 nA | 16 | 5.1 nA | 192 |
| 12 | 144 | 42.2 nA | 16 | 59.6 nA | 189 |
| 13 | 146 | 12.9 nA | 16 | 33.7 nA | 191 |
| 14 | 150 | 46.3 nA | 16 | 20.8 nA | 191 |
| 15 | 149 | 1.9 nA | 16 | 12.3 nA | 193 |
| 16 | 150 | 10.9 nA | 16 | 13.6 nA | 192 |
| 17 | 147 | 0.2 nA | 16 | 34.4 nA | 194 |
| 18 | 148 | 7.1 nA | 16 | 3.4 nA | 192 |
| 19 | 149 | 35.9 nA | 16 | 14.5 nA | 192 |
| 20 | 146 | 26.1 nA | 16 | 41.8 nA | 190 |

## What signoff sim printed

```
signoff sim signoff/colmox.toml calib --corner tt --samples 20 --at rbase=10e3,320e3
calib tt rbase=10000.0: t_done=0.000297, level=0..1.8, cal_code=146, i_sensor=1.4619e-05, i_idac=1.4603e-05, settled=8.0348e-05, t_open=1.9502e-05..0.0002425, t_next=7.5502e-05..0.0002425, start_offset=-0.016728..0.0062604, step1_code=128, step1_kept=1, step1_sns_bot_mv=6.1801, step2_code=192, step2_kept=0, step2_sns_bot_mv=-16.808, step3_code=160, step3_kept=0, step3_sns_bot_mv=-5.0849, step4_code=144, step4_kept=1, step4_sns_bot_mv=0.68772, step5_code=152, step5_kept=0, step5_sns_bot_mv=-2.179, step6_code=148, step6_kept=0, step6_sns_bot_mv=-0.77774, step7_code=146, step7_kept=1, step7_sns_bot_mv=-0.060194 and 5 more
calib tt rbase=320000.0: t_done=0.000179, level=0..1.8, cal_code=16, i_sensor=1.5712e-06, i_idac=1.6003e-06, settled=-0.00016882, t_open=1.9502e-05..0.0001445, t_next=2.6502e-05..0.0001445, start_offset=-0.081601..-0.00013602, step1_code=128, step1_kept=0, step1_sns_bot_mv=-81.433, step2_code=64, step2_kept=0, step2_sns_bot_mv=-24.27, step3_code=32, step3_kept=0, step3_sns_bot_mv=-8.7154, step4_code=16, step4_kept=1, step4_sns_bot_mv=0.032804, step5_code=24, step5_kept=0, step5_sns_bot_mv=-4.4518, step6_code=20, step6_kept=0, step6_sns_bot_mv=-2.2151, step7_code=18, step7_kept=0, step7_sns_bot_mv=-1.1202 and 5 more
calib tt rbase=10000.0 mismatch: t_done=0.000213..0.000339(sigma 3.3e-05), level=0..1.8(sigma 0.854), cal_code=143..150(sigma 2.19), i_sensor=1.4283e-05..1.5079e-05(sigma 1.85e-07), i_idac=1.4323e-05..1.5091e-05(sigma 1.82e-07), settled=-0.0012573..0.0017789(sigma 0.000657), t_open=1.9502e-05..0.0002855(sigma 7.12e-05), t_next=7.5502e-05..0.0002855(sigma 6.22e-05), start_offset=-0.018026..0.007812(sigma 0.00632), step1_code=128, step1_kept=1, step1_sns_bot_mv=4.9415..7.7537(sigma 0.836), step2_code=192, step2_kept=0, step2_sns_bot_mv=-17.759..-15.023(sigma 0.801), step3_code=160, step3_kept=0, step3_sns_bot_mv=-6.0886..-3.5073(sigma 0.786), step4_code=144, step4_kept=0..1(sigma 0.224), step4_sns_bot_mv=-0.4664..2.1208(sigma 0.792), step5_code=136..152(sigma 3.58), step5_kept=0..1(sigma 0.224), step5_sns_bot_mv=-2.9629..2.3655(sigma 1.17), step6_code=140..148(sigma 1.79), step6_kept=0..1(sigma 0.513), step6_sns_bot_mv=-1.5228..1.0264(sigma 0.774), step7_code=142..150(sigma 2.39), step7_kept=0..1(sigma 0.51), step7_sns_bot_mv=-0.81386..0.33259(sigma 0.373) and 5 more
calib tt rbase=320000.0 mismatch: t_done=0.000165..0.000194(sigma 7.48e-06), level=0..1.8(sigma 0.697), cal_code=16, i_sensor=1.5605e-06..1.588e-06(sigma 6.27e-09), i_idac=1.5738e-06..1.631e-06(sigma 1.62e-08), settled=-0.0013216..0.0014808(sigma 0.000652), t_open=1.9502e-05..0.0001475(sigma 4.6e-05), t_next=2.6502e-05..0.0001475(sigma 4.4e-05), start_offset=-0.096145..0.0015133(sigma 0.0268), step1_code=128, step1_kept=0, step1_sns_bot_mv=-96.325..-75.679(sigma 5.28), step2_code=64, step2_kept=0, step2_sns_bot_mv=-35.816..-21.08(sigma 3.71), step3_code=32, step3_kept=0, step3_sns_bot_mv=-9.5118..-8.3603(sigma 0.288), step4_code=16, step4_kept=1, step4_sns_bot_mv=0.012865..0.042986(sigma 0.00886), step5_code=24, step5_kept=0, step5_sns_bot_mv=-4.8423..-4.2327(sigma 0.147), step6_code=20, step6_kept=0, step6_sns_bot_mv=-2.3739..-2.0833(sigma 0.0676), step7_code=18, step7_kept=0, step7_sns_bot_mv=-1.2269..-1.0312(sigma 0.0455) and 5 more
row residual, met on the schematic: 29.108 nA (at most 100) at tt rbase=320000.0; 2 values from 15.6 to 29.108
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, colmox_bias, colmox_idac_decode, colmox_idac_switch and 8 more; runs in build/mismatch/calib/spec
```

```
signoff sim signoff/colmox.toml count --corner tt --samples 20
count tt: t_src=1.9502e-05, fb_start=1.95e-05, t_done=0.000275, level=0..1.8, seq_ones=192, ones=192, xp_move_mv=6.682, xn_move_mv=6.2988, source_ua=1.9984, sink_ua=1.9998
count tt mismatch: t_src=1.9502e-05, fb_start=1.95e-05, t_done=0.000275..0.000275(sigma 4.44e-11), level=0..1.8(sigma 0.843), seq_ones=189..195(sigma 1.35), ones=189..195(sigma 1.35), xp_move_mv=0.72642..8.5098(sigma 2.74), xn_move_mv=2.0631..11.063(sigma 2.07), source_ua=1.945..2.1313(sigma 0.0576), sink_ua=1.972..2.0391(sigma 0.0156)
row count_tt, met on the schematic: 192 counts (at least 191, at most 193) at tt
row count, met on the schematic: 192 counts (at least 190, at most 194) at tt
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, colmox_bias, colmox_idac_decode, colmox_idac_switch and 8 more; runs in build/mismatch/count/spec
```
