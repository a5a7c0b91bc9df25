# Crossings of the specification's ranges

Each block's shortest bench, run once at the corners that cross the specification's ranges, on the schematics with the IDAC unit array extracted from its layout (capacitance only), as in CI. These runs are outside CI. The lines under each bench are what `signoff sim` printed for it, and the last section holds its verdict on every row that the benches feed, with signoff's own table of those rows.

Made by `make crossings` (`python3 -m colmox.records crossings`) on commit 6d78723, as one `signoff sim` of all six benches at the five crossings.

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| x_ss_cold | ss | 1.62 V | -40 C | typical |
| x_ff_hot_low | ff | 1.62 V | 85 C | typical |
| x_ff_cold_high | ff | 1.98 V | -40 C | typical |
| x_ss_low_rc | ss | 1.62 V | -40 C | low |
| x_ff_high_rc | ff | 1.98 V | 85 C | high |

## idac: IDAC array, steering cells and decoder

```
idac x_ss_cold mismatch: dnl_lsb=0.21384..0.38203(sigma 0.0568), inl_lsb=0.26117..0.67797(sigma 0.12), lsb_na=99.003..100.41(sigma 0.38), zero_na=0.0171
idac x_ff_hot_low mismatch: dnl_lsb=0.17534..0.31607(sigma 0.0462), inl_lsb=0.21071..0.56325(sigma 0.1), lsb_na=99.313..100.43(sigma 0.31), zero_na=0.070841
idac x_ff_cold_high mismatch: dnl_lsb=0.21768..0.3993(sigma 0.0606), inl_lsb=0.25885..0.7224(sigma 0.13), lsb_na=99.278..100.75(sigma 0.404), zero_na=0.0171
idac x_ss_low_rc mismatch: dnl_lsb=0.20942..0.37755(sigma 0.0575), inl_lsb=0.2581..0.68428(sigma 0.123), lsb_na=99.007..100.42(sigma 0.381), zero_na=0.0171
idac x_ff_high_rc mismatch: dnl_lsb=0.17272..0.31564(sigma 0.0463), inl_lsb=0.21019..0.56256(sigma 0.101), lsb_na=99.432..100.55(sigma 0.31), zero_na=0.070841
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
vbuf x_ss_cold rbase=10000.0: vtop31=1.4033, droop_uv=42.002, iq_ua=12.375, istring_ua=4.065, ibuffer_ua=8.3103, vtop0=0.90191, crossover_hz=3.4961e+05..3.9202e+05, crossover_deg=-104.96..-87.97, pm_code0_deg=75.038, pm_code14_deg=83.996, pm_code31_deg=92.03, pm_deg=75.038
vbuf x_ss_cold rbase=320000.0: vtop31=1.4033, droop_uv=42.002, iq_ua=12.375, istring_ua=4.065, ibuffer_ua=8.3103, vtop0=0.90192, crossover_hz=3.6522e+05..4.906e+05, crossover_deg=-114.19..-97.574, pm_code0_deg=65.815, pm_code14_deg=72.447, pm_code31_deg=82.426, pm_deg=65.815
vbuf x_ff_hot_low rbase=10000.0: vtop31=1.4014, droop_uv=55.814, iq_ua=12.045, istring_ua=3.7051, ibuffer_ua=8.3395, vtop0=0.90292, crossover_hz=2.6589e+05..3.1421e+05, crossover_deg=-98.362..-96.208, pm_code0_deg=83.792, pm_code14_deg=81.656, pm_code31_deg=81.638, pm_deg=81.638
vbuf x_ff_hot_low rbase=320000.0: vtop31=1.4014, droop_uv=55.814, iq_ua=12.045, istring_ua=3.7051, ibuffer_ua=8.3395, vtop0=0.90293, crossover_hz=2.8216e+05..4.2467e+05, crossover_deg=-114.26..-110.21, pm_code0_deg=69.785, pm_code14_deg=65.744, pm_code31_deg=69.717, pm_deg=65.744
vbuf x_ff_cold_high rbase=10000.0: vtop31=1.4031, droop_uv=34.796, iq_ua=12.413, istring_ua=3.9384, ibuffer_ua=8.4744, vtop0=0.90179, crossover_hz=3.6901e+05..4.4498e+05, crossover_deg=-99.558..-94.238, pm_code0_deg=80.442, pm_code14_deg=83.36, pm_code31_deg=85.762, pm_deg=80.442
vbuf x_ff_cold_high rbase=320000.0: vtop31=1.4031, droop_uv=34.796, iq_ua=12.413, istring_ua=3.9384, ibuffer_ua=8.4744, vtop0=0.9018, crossover_hz=3.8156e+05..5.8427e+05, crossover_deg=-111.45..-104.89, pm_code0_deg=68.551, pm_code14_deg=69.354, pm_code31_deg=75.108, pm_deg=68.551
vbuf x_ss_low_rc rbase=10000.0: vtop31=1.4044, droop_uv=41.191, iq_ua=13.079, istring_ua=4.7676, ibuffer_ua=8.3115, vtop0=0.90189, crossover_hz=3.8753e+05..4.3539e+05, crossover_deg=-108.5..-90.997, pm_code0_deg=71.501, pm_code14_deg=80.603, pm_code31_deg=89.003, pm_deg=71.501
vbuf x_ss_low_rc rbase=320000.0: vtop31=1.4044, droop_uv=41.191, iq_ua=13.079, istring_ua=4.7676, ibuffer_ua=8.3115, vtop0=0.9019, crossover_hz=4.0363e+05..5.3883e+05, crossover_deg=-118.38..-100.88, pm_code0_deg=61.624, pm_code14_deg=68.682, pm_code31_deg=79.121, pm_deg=61.624
vbuf x_ff_high_rc rbase=10000.0: vtop31=1.4006, droop_uv=50.588, iq_ua=11.697, istring_ua=3.2545, ibuffer_ua=8.4429, vtop0=0.9026, crossover_hz=2.3924e+05..2.8478e+05, crossover_deg=-95.864..-94.192, pm_code0_deg=85.808, pm_code14_deg=84.145, pm_code31_deg=84.136, pm_deg=84.136
vbuf x_ff_high_rc rbase=320000.0: vtop31=1.4006, droop_uv=50.588, iq_ua=11.697, istring_ua=3.2545, ibuffer_ua=8.4429, vtop0=0.90261, crossover_hz=2.5885e+05..3.9011e+05, crossover_deg=-111.05..-106.9, pm_code0_deg=73.097, pm_code14_deg=68.954, pm_code31_deg=72.615, pm_deg=68.954
```

## pdown: bias clamps in power-down

```
pdown x_ss_cold: i_vdda=-1.728e-09, ipd_ua=0.001728
pdown x_ff_hot_low: i_vdda=-7.179e-09, ipd_ua=0.007179
pdown x_ff_cold_high: i_vdda=-7.8361e-10, ipd_ua=0.00078361
pdown x_ss_low_rc: i_vdda=-1.7222e-09, ipd_ua=0.0017223
pdown x_ff_high_rc: i_vdda=-1.0016e-08, ipd_ua=0.010016
```

## wake: bias start-up and the converting channel

```
wake x_ss_cold: wakeup_us=11.999, settled_us=7.999, release_us=11.502, top_below_mv=17.616
wake x_ff_hot_low: wakeup_us=11.999, settled_us=10.999, release_us=11.501, top_below_mv=9.9523
wake x_ff_cold_high: wakeup_us=11.999, settled_us=6.999, release_us=11.501, top_below_mv=8.1829
wake x_ss_low_rc: wakeup_us=11.999, settled_us=7.999, release_us=11.502, top_below_mv=16.936
wake x_ff_high_rc: wakeup_us=11.999, settled_us=10.999, release_us=11.501, top_below_mv=10.503
```

## count: feedback DAC, comparator, clocks and retiming

```
count x_ss_cold: t_src=1.3502e-05, fb_start=1.35e-05, t_done=0.000269, level=0..1.62, seq_ones=191, ones=191, xp_move_mv=6.635, xn_move_mv=5.2048, source_ua=1.9962, sink_ua=1.9955
count x_ff_hot_low: t_src=1.3502e-05, fb_start=1.35e-05, t_done=0.000269, level=0..1.62, seq_ones=192, ones=192, xp_move_mv=7.1594, xn_move_mv=5.0561, source_ua=1.9994, sink_ua=1.9986
count x_ff_cold_high: t_src=1.3502e-05, fb_start=1.35e-05, t_done=0.000269, level=0..1.98, seq_ones=192, ones=192, xp_move_mv=5.582, xn_move_mv=7.8346, source_ua=2.0033, sink_ua=2.001
count x_ss_low_rc: t_src=1.3502e-05, fb_start=1.35e-05, t_done=0.000269, level=0..1.62, seq_ones=191, ones=191, xp_move_mv=6.7201, xn_move_mv=5.2726, source_ua=1.9963, sink_ua=1.9956
count x_ff_high_rc: t_src=1.3502e-05, fb_start=1.35e-05, t_done=0.000269, level=0..1.98, seq_ones=191, ones=191, xp_move_mv=6.1647, xn_move_mv=7.7592, source_ua=2.0028, sink_ua=2.0011
```

## Rows

`signoff sim benches/crossings.toml idac ota vbuf pdown wake count --corner x_ss_cold,x_ff_hot_low,x_ff_cold_high,x_ss_low_rc,x_ff_high_rc` printed, besides the lines above:

```
row count_tt, met on the schematic: 191 counts (at least 191, at most 193) at x_ss_cold; 5 values from 191 to 192
row count, met on the schematic: 191 counts (at least 190, at most 194) at x_ss_cold; 5 values from 191 to 192
row idac_dnl, met on the schematic: 0.399301 LSB (at most 0.5) at x_ff_cold_high sample 8; 100 values from 0.17272 to 0.3993
row idac_inl, met on the schematic: 0.7224 LSB (at most 1) at x_ff_cold_high sample 16; 100 values from 0.21019 to 0.7224
row ota_gain, met on the schematic: 81.0803 dB (at least 60) at x_ff_hot_low; 5 values from 81.08 to 83.282
row ota_pm, met on the schematic: 120.273 deg (at least 55) at x_ss_cold; 5 values from 120.27 to 142.54
row vbuf_pm, met on the schematic: 61.624 deg (at least 45) at x_ss_low_rc rbase=320000.0; 10 values from 61.624 to 84.136
row wakeup, met on the schematic: 11.999 us (at most 20) at x_ss_cold; 5 values from 11.999 to 11.999
row pd_current, met on the schematic: 0.0100161 uA (at most 1) at x_ff_high_rc; 5 values from 0.00078361 to 0.010016
row reset_release, met on the schematic: 11.5016 us (at most 12) at x_ss_cold; 5 values from 11.501 to 11.502
row wakeup_margin, met on the schematic: 11.999 us (at most 15) at x_ss_cold; 5 values from 11.999 to 11.999
row wake_top_below, met on the schematic: 17.6165 mV (at most 20) at x_ss_cold; 5 values from 8.1829 to 17.616
Not a sign-off. Schematic of colmox_ref_mirror, colmox_bias, colmox_idac_decode, colmox_idac_switch, colmox_ota and 9 more; runs in build/crossings/all/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: ones in 256 cycles at 1 MHz, IDAC off, 1.000 uA from a bench current source | at least 191, at most 193 | 191 | counts | x_ss_cold | 191 | 192 | met on the schematic |
| transistors, schematic with the IDAC array extracted once it is drawn: ones in 256 cycles at 1 MHz, IDAC off, 1.000 uA from a bench current source | at least 190, at most 194 | 191 | counts | x_ss_cold | 191 | 192 | met on the schematic |
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|DNL\| over the 256 codes | at most 0.5 | 0.3993 | LSB | x_ff_cold_high sample 8 | 0.17272 | 0.3993 | met on the schematic |
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|INL\| against the endpoint line | at most 1 | 0.7224 | LSB | x_ff_cold_high sample 16 | 0.21019 | 0.7224 | met on the schematic |
| schematic with estimated wire loads: integrator amplifier DC gain, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 60 | 81.08 | dB | x_ff_hot_low | 81.08 | 83.282 | met on the schematic |
| schematic with estimated wire loads: integrator loop phase margin, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 55 | 120.27 | deg | x_ss_cold | 120.27 | 142.54 | met on the schematic |
| schematic with estimated wire loads: VDAC buffer loop phase margin with the sensor model as its load | at least 45 | 61.624 | deg | x_ss_low_rc rbase=320000.0 | 61.624 | 84.136 | met on the schematic |
| transistors, schematic with the IDAC array extracted once it is drawn: power-down release to the first valid comparator decision; this is also the start-up of every bias, since none is self-biased | at most 20 | 11.999 | us | x_ss_cold | 11.999 | 11.999 | met on the schematic |
| transistors, schematic with the IDAC array extracted once it is drawn: analog supply current in power-down, from a transient | at most 1 | 0.010016 | uA | x_ff_high_rc | 0.00078361 | 0.010016 | met on the schematic |
| transistors, schematic: PD falling to the opening of the integrator's reset, START raised as PD falls; the 7-cycle hold opens it 10.5 to 11.5 us after PD | at most 12 | 11.502 | us | x_ss_cold | 11.501 | 11.502 | met on the schematic |
| transistors, schematic: PD falling to the first valid decision, as the wakeup row, with 5 us of margin to its limit (target 12 us) | at most 15 | 11.999 | us | x_ss_cold | 11.999 | 11.999 | met on the schematic |
| transistors, schematic: how far SNS_TOP goes below its settled level at any point after PD falls, ripple included (10 kOhm, VDAC code 12) | at most 20 | 17.616 | mV | x_ss_cold | 8.1829 | 17.616 | met on the schematic |
