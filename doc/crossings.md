# Crossings of the specification's ranges

Each block's shortest bench, run once at the corners that cross the specification's ranges, on the schematic. These runs are outside CI. The lines under each run are what `signoff sim` printed, its figures and its verdict on every row that the bench feeds.

Made by `make crossings` (`python3 -m colmox.records crossings`) on commit d4541c3 (with the channel deck's host gates not yet fixed, which these benches do not use). That record was stopped before it finished, and this page was then written by `python3 -m colmox.records crossings --collect` from the runs it had finished, each as signoff's own table of its rows.

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| x_ss_cold | ss | 1.62 V | -40 C | typical |
| x_ff_hot_low | ff | 1.62 V | 85 C | typical |
| x_ff_cold_high | ff | 1.98 V | -40 C | typical |
| x_ss_low_rc | ss | 1.62 V | -40 C | low |
| x_ff_high_rc | ff | 1.98 V | 85 C | high |

## idac: IDAC array, steering cells and decoder

x_ss_cold:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|DNL\| over the 256 codes | at most 0.5 | 0.44267 | LSB | x_ss_cold sample 3 | 0.11982 | 0.44267 | met on the schematic |
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|INL\| against the endpoint line | at most 1 | 0.71689 | LSB | x_ss_cold sample 5 | 0.25349 | 0.71689 | met on the schematic |

x_ff_hot_low:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|DNL\| over the 256 codes | at most 0.5 | 0.39012 | LSB | x_ff_hot_low sample 3 | 0.097024 | 0.39012 | met on the schematic |
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|INL\| against the endpoint line | at most 1 | 0.60472 | LSB | x_ff_hot_low sample 5 | 0.2083 | 0.60472 | met on the schematic |

x_ff_cold_high:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|DNL\| over the 256 codes | at most 0.5 | 0.49521 | LSB | x_ff_cold_high sample 3 | 0.12496 | 0.49521 | met on the schematic |
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|INL\| against the endpoint line | at most 1 | 0.75775 | LSB | x_ff_cold_high sample 5 | 0.2717 | 0.75775 | met on the schematic |

x_ss_low_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|DNL\| over the 256 codes | at most 0.5 | 0.44267 | LSB | x_ss_low_rc sample 3 | 0.11982 | 0.44267 | met on the schematic |
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|INL\| against the endpoint line | at most 1 | 0.71689 | LSB | x_ss_low_rc sample 5 | 0.25349 | 0.71689 | met on the schematic |

x_ff_high_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|DNL\| over the 256 codes | at most 0.5 | 0.3932 | LSB | x_ff_high_rc sample 3 | 0.096322 | 0.3932 | met on the schematic |
| extracted IDAC array, before calibration, 20 fixed-seed mismatch samples: largest \|INL\| against the endpoint line | at most 1 | 0.60504 | LSB | x_ff_high_rc sample 5 | 0.20622 | 0.60504 | met on the schematic |

## ota: integrator amplifier

x_ss_cold:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: integrator amplifier DC gain, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 60 | 83.029 | dB | x_ss_cold | 83.029 | 83.029 | met on the schematic |
| schematic with estimated wire loads: integrator loop phase margin, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 55 | 122.96 | deg | x_ss_cold | 122.96 | 122.96 | met on the schematic |

x_ff_hot_low:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: integrator amplifier DC gain, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 60 | 80.987 | dB | x_ff_hot_low | 80.987 | 80.987 | met on the schematic |
| schematic with estimated wire loads: integrator loop phase margin, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 55 | 145.45 | deg | x_ff_hot_low | 145.45 | 145.45 | met on the schematic |

x_ff_cold_high:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: integrator amplifier DC gain, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 60 | 82.542 | dB | x_ff_cold_high | 82.542 | 82.542 | met on the schematic |
| schematic with estimated wire loads: integrator loop phase margin, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 55 | 121.8 | deg | x_ff_cold_high | 121.8 | 121.8 | met on the schematic |

x_ss_low_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: integrator amplifier DC gain, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 60 | 83.029 | dB | x_ss_low_rc | 83.029 | 83.029 | met on the schematic |
| schematic with estimated wire loads: integrator loop phase margin, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 55 | 123.03 | deg | x_ss_low_rc | 123.03 | 123.03 | met on the schematic |

x_ff_high_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: integrator amplifier DC gain, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 60 | 81.588 | dB | x_ff_high_rc | 81.588 | 81.588 | met on the schematic |
| schematic with estimated wire loads: integrator loop phase margin, loaded by its capacitor, the 10 kOhm sensor and the comparator | at least 55 | 144.21 | deg | x_ff_high_rc | 144.21 | 144.21 | met on the schematic |

## vbuf: VDAC buffer and string

x_ss_cold:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: VDAC buffer loop phase margin with the sensor model as its load | at least 45 | 65.509 | deg | x_ss_cold rbase=320000.0 | 65.509 | 75.123 | met on the schematic |

x_ff_hot_low:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: VDAC buffer loop phase margin with the sensor model as its load | at least 45 | 65.911 | deg | x_ff_hot_low rbase=320000.0 | 65.911 | 81.787 | met on the schematic |

x_ff_cold_high:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: VDAC buffer loop phase margin with the sensor model as its load | at least 45 | 68.484 | deg | x_ff_cold_high rbase=320000.0 | 68.484 | 80.506 | met on the schematic |

x_ss_low_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: VDAC buffer loop phase margin with the sensor model as its load | at least 45 | 61.428 | deg | x_ss_low_rc rbase=320000.0 | 61.428 | 71.68 | met on the schematic |

x_ff_high_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic with estimated wire loads: VDAC buffer loop phase margin with the sensor model as its load | at least 45 | 69.059 | deg | x_ff_high_rc rbase=320000.0 | 69.059 | 84.221 | met on the schematic |

## pdown: bias clamps in power-down

x_ss_cold:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: analog supply current in power-down, from a transient | at most 1 | 0.00049521 | uA | x_ss_cold | 0.00049521 | 0.00049521 | met on the schematic |

x_ff_hot_low:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: analog supply current in power-down, from a transient | at most 1 | 0.0041573 | uA | x_ff_hot_low | 0.0041573 | 0.0041573 | met on the schematic |

x_ff_cold_high:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: analog supply current in power-down, from a transient | at most 1 | 0.00080982 | uA | x_ff_cold_high | 0.00080982 | 0.00080982 | met on the schematic |

x_ss_low_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: analog supply current in power-down, from a transient | at most 1 | 0.0004781 | uA | x_ss_low_rc | 0.0004781 | 0.0004781 | met on the schematic |

x_ff_high_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: analog supply current in power-down, from a transient | at most 1 | 0.0058798 | uA | x_ff_high_rc | 0.0058798 | 0.0058798 | met on the schematic |

## wake: bias start-up and the converting channel

x_ss_cold:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: power-down release to the first valid comparator decision; this is also the start-up of every bias, since none is self-biased | at most 20 | 18.999 | us | x_ss_cold | 18.999 | 18.999 | met on the schematic |
| transistors, schematic: PD falling to the opening of the integrator's reset, START raised as PD falls | at most 18 | 17.502 | us | x_ss_cold | 17.502 | 17.502 | met on the schematic |

x_ff_hot_low:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: power-down release to the first valid comparator decision; this is also the start-up of every bias, since none is self-biased | at most 20 | 174 | us | x_ff_hot_low | 174 | 174 | missed on the schematic |
| transistors, schematic: PD falling to the opening of the integrator's reset, START raised as PD falls | at most 18 | 17.501 | us | x_ff_hot_low | 17.501 | 17.501 | met on the schematic |

x_ff_cold_high:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: power-down release to the first valid comparator decision; this is also the start-up of every bias, since none is self-biased | at most 20 |  | us |  |  |  | not measured |
| transistors, schematic: PD falling to the opening of the integrator's reset, START raised as PD falls | at most 18 |  | us |  |  |  | not measured |

x_ss_low_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: power-down release to the first valid comparator decision; this is also the start-up of every bias, since none is self-biased | at most 20 | 18.999 | us | x_ss_low_rc | 18.999 | 18.999 | met on the schematic |
| transistors, schematic: PD falling to the opening of the integrator's reset, START raised as PD falls | at most 18 | 17.502 | us | x_ss_low_rc | 17.502 | 17.502 | met on the schematic |

x_ff_high_rc:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, schematic with the IDAC array extracted once it is drawn: power-down release to the first valid comparator decision; this is also the start-up of every bias, since none is self-biased | at most 20 | 174 | us | x_ff_high_rc | 174 | 174 | missed on the schematic |
| transistors, schematic: PD falling to the opening of the integrator's reset, START raised as PD falls | at most 18 | 17.501 | us | x_ff_high_rc | 17.501 | 17.501 | met on the schematic |

## count: feedback DAC, comparator, clocks and retiming

x_ss_cold:

Not run: the record was stopped before this run finished.

x_ff_hot_low:

Not run: the record was stopped before this run finished.

x_ff_cold_high:

Not run: the record was stopped before this run finished.

x_ss_low_rc:

Not run: the record was stopped before this run finished.

x_ff_high_rc:

Not run: the record was stopped before this run finished.
