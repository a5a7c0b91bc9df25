# Calibration residual of 233 nA at ss_cold

**Failed.** At ss_cold the calibration ended at code 143 for the 10 kOhm baseline, leaving 233 nA
(123 nA at 100 kOhm), against 100 nA. The other corners were within 73 nA. These are schematic
figures from the full `signoff run` of commit c93750a.

**Cause.** During the early search steps INT runs into a rail (about 1.6 V at ss_cold) because
the trial codes leave microamps at the input. The reset switch was an NMOS alone, and with INT at
1.6 V and SNS_BOT at 0.9 V its gate drive is only about 0.7 V at 1.62 V and -40 C. It had not
brought INT back within the 2 reset cycles: the step for bit 4 began with INT at 1.38 V, so its
comparison read the wrong side and dropped the bit.

**Fix.** A PMOS (W = 1 um, L = 0.3 um, gate on RSTB) in parallel with the NMOS in
`colmox_intcap`, which conducts best where the NMOS is weakest. The same calibration then ends
at code 147 with 52.5 nA (schematic; `signoff sim` of the calib bench at ss_cold, and again in
the CI run of ba49805).
