# Crossings of the specification's ranges

Each block's shortest bench, run once at the corners that cross the specification's ranges, on the schematics with the IDAC unit array extracted from its layout (capacitance only), as in CI. These runs are outside CI. The lines under each bench are what `signoff sim` printed for it, and the last section holds its verdict on every row that the benches feed, with signoff's own table of those rows.

Made by `make crossings` (`python3 -m colmox.records crossings`) on commit 54aacc3, as one `signoff sim` of all six benches at the five crossings.

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| x_ss_cold | ss | 1.62 V | -40 C | typical |
| x_ff_hot_low | ff | 1.62 V | 85 C | typical |
| x_ff_cold_high | ff | 1.98 V | -40 C | typical |
| x_ss_low_rc | ss | 1.62 V | -40 C | low |
| x_ff_high_rc | ff | 1.98 V | 85 C | high |

## idac: IDAC array, steering cells and decoder

```
idac x_ss_cold mismatch: dnl_lsb=0.12202..0.46398(sigma 0.0934), inl_lsb=0.25583..0.71583(sigma 0.106), lsb_na=98.672..101.24(sigma 0.789), zero_na=0.0171
idac x_ff_hot_low mismatch: dnl_lsb=0.10143..0.39124(sigma 0.0788), inl_lsb=0.20778..0.60514(sigma 0.091), lsb_na=98.954..101.12(sigma 0.666), zero_na=0.070841
idac x_ff_cold_high mismatch: dnl_lsb=0.12855..0.49519(sigma 0.098), inl_lsb=0.27677..0.75704(sigma 0.111), lsb_na=98.726..101.45(sigma 0.842), zero_na=0.0171
idac x_ss_low_rc mismatch: dnl_lsb=0.12202..0.46398(sigma 0.0934), inl_lsb=0.25583..0.71583(sigma 0.106), lsb_na=98.672..101.24(sigma 0.789), zero_na=0.0171
idac x_ff_high_rc mismatch: dnl_lsb=0.09824..0.39325(sigma 0.0794), inl_lsb=0.20673..0.60529(sigma 0.0912), lsb_na=98.976..101.15(sigma 0.668), zero_na=0.070841
```

## ota: integrator amplifier

```
ota x_ss_cold: gain_db=83.282, loop_peak=4.0626, upper_crossing=9.1333e+05, crossing_phase=-59.727, plateau_db=4.0626, ugf_hz=9.1333e+05, pm_deg=120.27
ota x_ff_hot_low: gain_db=81.08, loop_peak=1.4904, upper_crossing=4.731e+05, crossing_phase=-37.46, plateau_db=1.4904, ugf_hz=4.731e+05, pm_deg=142.54
ota x_ff_cold_high: gain_db=82.651, loop_peak=4.1743, upper_crossing=9.3768e+05, crossing_phase=-59.427, plateau_db=4.1743, ugf_hz=9.3768e+05, pm_deg=120.57
ota x_ss_low_rc: gain_db=83.282, loop_peak=4.0538, upper_crossing=9.1172e+05, crossing_phase=-59.659, plateau_db=4.0538, ugf_hz=9.1172e+05, pm_deg=120.34
ota x_ff_high_rc: gain_db=81.684, loop_peak=1.5976, upper_crossing=4.9291e+05, crossing_phase=-38.49, plateau_db=1.5976, ugf_hz=4.9291e+05, pm_deg=141.51
```

## vbuf: VDAC buffer and string

```
vbuf x_ss_cold rbase=10000.0: vtop31=1.4033, droop_uv=42.001, iq_ua=12.375, istring_ua=4.065, ibuffer_ua=8.3103, vtop0=0.90191, crossover_hz=3.4961e+05..3.9202e+05, crossover_deg=-104.96..-87.969, pm_code0_deg=75.039, pm_code14_deg=83.996, pm_code31_deg=92.031, pm_deg=75.039
vbuf x_ss_cold rbase=320000.0: vtop31=1.4033, droop_uv=42.001, iq_ua=12.375, istring_ua=4.065, ibuffer_ua=8.3103, vtop0=0.90192, crossover_hz=3.6522e+05..4.9061e+05, crossover_deg=-114.18..-97.573, pm_code0_deg=65.815, pm_code14_deg=72.447, pm_code31_deg=82.427, pm_deg=65.815
vbuf x_ff_hot_low rbase=10000.0: vtop31=1.4013, droop_uv=56.603, iq_ua=12.044, istring_ua=3.7047, ibuffer_ua=8.3394, vtop0=0.90282, crossover_hz=2.6588e+05..3.1417e+05, crossover_deg=-98.361..-96.208, pm_code0_deg=83.792, pm_code14_deg=81.656, pm_code31_deg=81.639, pm_deg=81.639
vbuf x_ff_hot_low rbase=320000.0: vtop31=1.4013, droop_uv=56.603, iq_ua=12.044, istring_ua=3.7047, ibuffer_ua=8.3394, vtop0=0.90284, crossover_hz=2.8215e+05..4.2464e+05, crossover_deg=-114.26..-110.22, pm_code0_deg=69.784, pm_code14_deg=65.744, pm_code31_deg=69.717, pm_deg=65.744
vbuf x_ff_cold_high rbase=10000.0: vtop31=1.4031, droop_uv=34.796, iq_ua=12.413, istring_ua=3.9384, ibuffer_ua=8.4744, vtop0=0.90179, crossover_hz=3.6901e+05..4.4498e+05, crossover_deg=-99.558..-94.238, pm_code0_deg=80.442, pm_code14_deg=83.36, pm_code31_deg=85.762, pm_deg=80.442
vbuf x_ff_cold_high rbase=320000.0: vtop31=1.4031, droop_uv=34.796, iq_ua=12.413, istring_ua=3.9384, ibuffer_ua=8.4744, vtop0=0.9018, crossover_hz=3.8156e+05..5.8427e+05, crossover_deg=-111.45..-104.89, pm_code0_deg=68.552, pm_code14_deg=69.355, pm_code31_deg=75.108, pm_deg=68.552
vbuf x_ss_low_rc rbase=10000.0: vtop31=1.4044, droop_uv=41.191, iq_ua=13.079, istring_ua=4.7676, ibuffer_ua=8.3115, vtop0=0.90189, crossover_hz=3.8753e+05..4.354e+05, crossover_deg=-108.5..-90.996, pm_code0_deg=71.501, pm_code14_deg=80.603, pm_code31_deg=89.004, pm_deg=71.501
vbuf x_ss_low_rc rbase=320000.0: vtop31=1.4044, droop_uv=41.191, iq_ua=13.079, istring_ua=4.7676, ibuffer_ua=8.3115, vtop0=0.9019, crossover_hz=4.0363e+05..5.3883e+05, crossover_deg=-118.38..-100.88, pm_code0_deg=61.625, pm_code14_deg=68.683, pm_code31_deg=79.121, pm_deg=61.625
vbuf x_ff_high_rc rbase=10000.0: vtop31=1.4005, droop_uv=51.375, iq_ua=11.697, istring_ua=3.2541, ibuffer_ua=8.4428, vtop0=0.90251, crossover_hz=2.3911e+05..2.8474e+05, crossover_deg=-95.864..-94.193, pm_code0_deg=85.807, pm_code14_deg=84.145, pm_code31_deg=84.136, pm_deg=84.136
vbuf x_ff_high_rc rbase=320000.0: vtop31=1.4005, droop_uv=51.375, iq_ua=11.697, istring_ua=3.2541, ibuffer_ua=8.4428, vtop0=0.90252, crossover_hz=2.5884e+05..3.9008e+05, crossover_deg=-111.05..-106.9, pm_code0_deg=73.096, pm_code14_deg=68.953, pm_code31_deg=72.615, pm_deg=68.953
```

## pdown: bias clamps in power-down

```
pdown x_ss_cold: i_vdda=-4.891e-10, ipd_ua=0.0004891
pdown x_ff_hot_low: i_vdda=-4.2311e-09, ipd_ua=0.0042311
pdown x_ff_cold_high: i_vdda=-8.0672e-10, ipd_ua=0.00080672
pdown x_ss_low_rc: i_vdda=-4.7339e-10, ipd_ua=0.00047339
pdown x_ff_high_rc: i_vdda=-5.8942e-09, ipd_ua=0.0058942
```

## wake: bias start-up and the converting channel

```
wake x_ss_cold: wakeup_us=19.999, settled_us=18.999, release_us=17.502
wake x_ff_hot_low: wakeup_us=168, settled_us=167, release_us=17.501
wake x_ff_cold_high: wakeup_us=18.999, settled_us=17.999, release_us=17.501
wake x_ss_low_rc: wakeup_us=19.999, settled_us=18.999, release_us=17.502
wake x_ff_high_rc: wakeup_us=176, settled_us=175, release_us=17.501
```

## count: feedback DAC, comparator, clocks and retiming

```
count x_ss_cold: t_src=1.9502e-05, fb_start=1.95e-05, t_done=0.000275, level=0..1.62, seq_ones=191, ones=191, xp_move_mv=6.6571, xn_move_mv=5.1694, source_ua=1.9997, sink_ua=1.9975
count x_ff_hot_low: t_src=1.9502e-05, fb_start=1.95e-05, t_done=0.000275, level=0..1.62, seq_ones=192, ones=192, xp_move_mv=7.2779, xn_move_mv=5.267, source_ua=2.0088, sink_ua=1.9995
count x_ff_cold_high: t_src=1.9502e-05, fb_start=1.95e-05, t_done=0.000275, level=0..1.98, seq_ones=192, ones=192, xp_move_mv=5.5788, xn_move_mv=8.0176, source_ua=1.9931, sink_ua=2.0001
count x_ss_low_rc: t_src=1.9502e-05, fb_start=1.95e-05, t_done=0.000275, level=0..1.62, seq_ones=192, ones=192, xp_move_mv=6.7642, xn_move_mv=5.2322, source_ua=1.9996, sink_ua=1.9975
count x_ff_high_rc: t_src=1.9502e-05, fb_start=1.95e-05, t_done=0.000275, level=0..1.98, seq_ones=191, ones=191, xp_move_mv=6.0896, xn_move_mv=7.6133, source_ua=2.0101, sink_ua=2
```

## Rows

`signoff sim benches/crossings.toml idac ota vbuf pdown wake count --corner x_ss_cold,x_ff_hot_low,x_ff_cold_high,x_ss_low_rc,x_ff_high_rc` printed, besides the lines above:

```
row count_tt, met on the schematic: 191 counts (at least 191, at most 193) at x_ss_cold; 5 values from 191 to 192
row count, met on the schematic: 191 counts (at least 190, at most 194) at x_ss_cold; 5 values from 191 to 192
row idac_dnl, met on the schematic: 0.495192 LSB (at most 0.5) at x_ff_cold_high sample 3; 100 values from 0.09824 to 0.49519
row idac_inl, met on the schematic: 0.757043 LSB (at most 1) at x_ff_cold_high sample 5; 100 values from 0.20673 to 0.75704
row ota_gain, met on the schematic: 81.0803 dB (at least 60) at x_ff_hot_low; 5 values from 81.08 to 83.282
row ota_pm, met on the schematic: 120.273 deg (at least 55) at x_ss_cold; 5 values from 120.27 to 142.54
row vbuf_pm, met on the schematic: 61.6248 deg (at least 45) at x_ss_low_rc rbase=320000.0; 10 values from 61.625 to 84.136
row wakeup, missed on the schematic: 175.999 us (at most 20) at x_ff_high_rc; 5 values from 18.999 to 176, 2 outside
row pd_current, met on the schematic: 0.00589418 uA (at most 1) at x_ff_high_rc; 5 values from 0.00047339 to 0.0058942
row reset_release, met on the schematic: 17.5016 us (at most 18) at x_ss_cold; 5 values from 17.501 to 17.502
Not a sign-off. Schematic of colmox_bias, colmox_idac_decode, colmox_idac_switch, colmox_ota, colmox_intcap and 8 more; runs in build/crossings/all/spec
signoff sim exited with 1
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: ones in 256 cycles at 1 MHz, IDAC off, 1.000 uA from a bench current source | at least 191, at most 193 | 191 | counts | x_ss_cold | 191 | 192 | met on the schematic |
| transistors, schematic with the IDAC array extracted once it is drawn: ones in 256 cycles at 1 MHz, IDAC off, 1.000 uA from a bench current source | at least 190, at most 194 | 191 | counts | x_ss_cold | 191 | 192 | met on the schematic |
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|DNL\| over the 256 codes | at most 0.5 | 0.49519 | LSB | x_ff_cold_high sample 3 | 0.09824 | 0.49519 | met on the schematic |
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|INL\| against the endpoint line | at most 1 | 0.75704 | LSB | x_ff_cold_high sample 5 | 0.20673 | 0.75704 | met on the schematic |
| schematic with estimated wire loads: integrator amplifier DC gain, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 60 | 81.08 | dB | x_ff_hot_low | 81.08 | 83.282 | met on the schematic |
| schematic with estimated wire loads: integrator loop phase margin, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 55 | 120.27 | deg | x_ss_cold | 120.27 | 142.54 | met on the schematic |
| schematic with estimated wire loads: VDAC buffer loop phase margin with the sensor model as its load | at least 45 | 61.625 | deg | x_ss_low_rc rbase=320000.0 | 61.625 | 84.136 | met on the schematic |
| transistors, schematic with the IDAC array extracted once it is drawn: power-down release to the first valid comparator decision; this is also the start-up of every bias, since none is self-biased | at most 20 | 176 | us | x_ff_high_rc | 18.999 | 176 | missed on the schematic |
| transistors, schematic with the IDAC array extracted once it is drawn: analog supply current in power-down, from a transient | at most 1 | 0.0058942 | uA | x_ff_high_rc | 0.00047339 | 0.0058942 | met on the schematic |
| transistors, schematic: PD falling to the opening of the integrator's reset, START raised as PD falls | at most 18 | 17.502 | us | x_ss_cold | 17.501 | 17.502 | met on the schematic |
