# Calibration and count over mismatch

The calib bench at 10 kOhm and 320 kOhm and the count bench, each over 20 fixed-seed mismatch samples at tt, on the schematics with the IDAC unit array extracted from its layout (capacitance only), as in CI. These runs are outside CI. A run that gave no figure says so in the table, and its cause is in the printed lines below it. The count is the ones of the feedback actually applied, from the count bench's post.

Made by `make mismatch` (`python3 -m colmox.records mismatch`) on commit d0382d8.

| sample | code, 10 kOhm | residual, 10 kOhm | code, 320 kOhm | residual, 320 kOhm | count |
|---|---|---|---|---|---|
| 1 | 148 | 1.5 nA | 16 | 46.5 nA | 192 |
| 2 | 145 | 21.4 nA | 16 | 52.9 nA | 191 |
| 3 | 144 | 34.3 nA | 16 | 53.0 nA | 191 |
| 4 | 148 | 12.2 nA | 16 | 7.1 nA | 193 |
| 5 | 147 | 37.7 nA | 16 | 27.5 nA | 192 |
| 6 | 149 | 21.3 nA | 16 | 4.0 nA | 192 |
| 7 | 148 | 5.7 nA | 16 | 13.3 nA | 190 |
| 8 | 150 | 7.1 nA | 16 | 8.4 nA | 193 |
| 9 | 145 | 16.1 nA | 16 | 25.5 nA | 194 |
| 10 | 146 | 26.4 nA | 16 | 46.7 nA | 191 |
| 11 | 147 | 11.1 nA | 16 | 34.9 nA | 191 |
| 12 | 147 | 19.1 nA | 16 | 34.9 nA | 191 |
| 13 | 147 | 5.0 nA | 16 | 22.4 nA | 192 |
| 14 | 146 | 11.0 nA | 16 | 45.0 nA | 191 |
| 15 | 145 | 9.8 nA | 15 | 45.7 nA | 192 |
| 16 | 143 | 1.4 nA | 16 | 39.2 nA | 193 |
| 17 | 146 | 13.1 nA | 16 | 22.5 nA | 193 |
| 18 | 148 | 23.9 nA | 16 | 28.7 nA | 192 |
| 19 | 144 | 10.2 nA | 16 | 46.4 nA | 191 |
| 20 | 146 | 25.8 nA | 16 | 42.6 nA | 191 |

## What signoff sim printed

```
signoff sim signoff/colmox.toml calib --corner tt --samples 20 --at rbase=10e3,320e3
calib tt rbase=10000.0: t_done=0.000222, level=0..1.8, cal_code=146, i_sensor=1.4619e-05, i_idac=1.4603e-05, settled=8.031e-05, t_open=1.9502e-05..0.0001915, t_next=6.2502e-05..0.0001915, start_offset=-0.016587..0.0064322, step1_code=128, step1_kept=1, step1_sns_bot_mv=6.3519, step2_code=192, step2_kept=0, step2_sns_bot_mv=-16.667, step3_code=160, step3_kept=0, step3_sns_bot_mv=-5.0306, step4_code=144, step4_kept=1, step4_sns_bot_mv=0.71453, step5_code=152, step5_kept=0, step5_sns_bot_mv=-2.1541, step6_code=148, step6_kept=0, step6_sns_bot_mv=-0.73671, step7_code=146, step7_kept=1, step7_sns_bot_mv=-0.014975 and 5 more
calib tt rbase=320000.0: t_done=0.000138, level=0..1.8, cal_code=16, i_sensor=1.5712e-06, i_idac=1.6003e-06, settled=-0.00016879, t_open=1.9502e-05..0.0001185, t_next=2.6502e-05..0.0001185, start_offset=-0.079545..-0.00019022, step1_code=128, step1_kept=0, step1_sns_bot_mv=-79.377, step2_code=64, step2_kept=0, step2_sns_bot_mv=-27.371, step3_code=32, step3_kept=0, step3_sns_bot_mv=-8.8285, step4_code=16, step4_kept=1, step4_sns_bot_mv=-0.021436, step5_code=24, step5_kept=0, step5_sns_bot_mv=-4.4254, step6_code=20, step6_kept=0, step6_sns_bot_mv=-2.2295, step7_code=18, step7_kept=0, step7_sns_bot_mv=-1.1248 and 5 more
calib tt rbase=10000.0 mismatch: t_done=0.000173..0.000273(sigma 2.44e-05), level=0..1.8(sigma 0.851), cal_code=143..150(sigma 1.79), i_sensor=1.4307e-05..1.4858e-05(sigma 1.51e-07), i_idac=1.4306e-05..1.4859e-05(sigma 1.47e-07), settled=-0.0011257..0.0011606(sigma 0.000582), t_open=1.9502e-05..0.0002325(sigma 5.37e-05), t_next=6.2502e-05..0.0002325(sigma 4.62e-05), start_offset=-0.018582..0.0074157(sigma 0.00629), step1_code=128, step1_kept=1, step1_sns_bot_mv=5.1365..7.6217(sigma 0.605), step2_code=192, step2_kept=0, step2_sns_bot_mv=-17.946..-14.684(sigma 0.879), step3_code=160, step3_kept=0, step3_sns_bot_mv=-5.9981..-3.4452(sigma 0.708), step4_code=144, step4_kept=0..1(sigma 0.224), step4_sns_bot_mv=-0.3617..2.0703(sigma 0.625), step5_code=136..152(sigma 3.58), step5_kept=0..1(sigma 0.224), step5_sns_bot_mv=-2.9496..2.4241(sigma 1.14), step6_code=140..148(sigma 1.79), step6_kept=0..1(sigma 0.489), step6_sns_bot_mv=-1.4712..1.033(sigma 0.667), step7_code=142..150(sigma 2.2), step7_kept=0..1(sigma 0.513), step7_sns_bot_mv=-0.75893..0.36079(sigma 0.43) and 5 more
calib tt rbase=320000.0 mismatch: t_done=0.000134..0.00025(sigma 2.51e-05), level=0..1.8(sigma 0.703), cal_code=15..16(sigma 0.224), i_sensor=1.5599e-06..1.5803e-06(sigma 6.11e-09), i_idac=1.5286e-06..1.6307e-06(sigma 2.27e-08), settled=-0.0011944..0.0011421(sigma 0.000627), t_open=1.9502e-05..0.0002095(sigma 3.89e-05), t_next=2.6502e-05..0.0002095(sigma 3.72e-05), start_offset=-0.092439..0.0048465(sigma 0.0258), step1_code=128, step1_kept=0, step1_sns_bot_mv=-91.258..-71.027(sigma 5.32), step2_code=64, step2_kept=0, step2_sns_bot_mv=-29.051..-25.66(sigma 0.958), step3_code=32, step3_kept=0, step3_sns_bot_mv=-9.4326..-8.285(sigma 0.315), step4_code=16, step4_kept=0..1(sigma 0.224), step4_sns_bot_mv=-0.60451..-0.022604(sigma 0.128), step5_code=8..24(sigma 3.58), step5_kept=0..1(sigma 0.224), step5_sns_bot_mv=-4.7267..3.7044(sigma 1.82), step6_code=12..20(sigma 1.79), step6_kept=0..1(sigma 0.224), step6_sns_bot_mv=-2.3633..1.566(sigma 0.849), step7_code=14..18(sigma 0.894), step7_kept=0..1(sigma 0.224), step7_sns_bot_mv=-1.19..0.50219(sigma 0.367) and 5 more
row residual, met on the schematic: 29.121 nA (at most 100) at tt rbase=320000.0; 2 values from 15.59 to 29.121
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, colmox_bias, colmox_idac_decode, colmox_idac_switch and 8 more; runs in build/mismatch/calib/spec
```

```
signoff sim signoff/colmox.toml count --corner tt --samples 20
count tt: t_src=1.9502e-05, fb_start=1.95e-05, t_done=0.000275, level=0..1.8, seq_ones=192, ones=192, xp_move_mv=6.6839, xn_move_mv=6.2978, source_ua=1.9984, sink_ua=1.9998
count tt mismatch: t_src=1.9502e-05, fb_start=1.95e-05, t_done=0.000275..0.000275(sigma 4.1e-11), level=0..1.8(sigma 0.856), seq_ones=190..194(sigma 1.01), ones=190..194(sigma 1.01), xp_move_mv=0.58018..14.38(sigma 3.17), xn_move_mv=2.9098..11.708(sigma 2.51), source_ua=1.8858..2.1087(sigma 0.0581), sink_ua=1.9634..2.0198(sigma 0.0132)
row count_tt, met on the schematic: 192 counts (at least 191, at most 193) at tt
row count, met on the schematic: 192 counts (at least 190, at most 194) at tt
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, colmox_bias, colmox_idac_decode, colmox_idac_switch and 8 more; runs in build/mismatch/count/spec
```
