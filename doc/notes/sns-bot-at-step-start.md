# SNS_BOT at the start of a search step

**Failed.** The plan asks every integration of the calibration to start with SNS_BOT within 1 mV
of VREF. The calib bench prints SNS_BOT 50 ns before each step's reset opens, against its value in
the reset that follows DONE. In the CI run of 7b0be01 (schematic with the array extracted) the
worst step read 16.8, 45.7 and 81.4 mV at tt for 10 k, 100 k and 320 kOhm, 55.3 mV at ss_cold and
113.5 mV at ff_hot for 320 kOhm, in the first or second step.

**Cause.** Not a recovery failure. While the integrator is in reset, the OTA carries the whole
input current through the reset switch, and its input, SNS_BOT, sits at VREF less that current
over its gm. In the same run at 320 kOhm and tt the offsets follow the trial codes: -81 mV for
code 128 (11 uA too much), -24 and -8.7 mV for 64 and 32, -4.4, -2.2, -1.1 and -0.6 mV for 24, 20,
18 and 17 (0.8 uA down to 0.1 uA too much), and 0.04 mV for the kept code 16. That is about
5.5 kOhm, the 1/gm that the plan quotes, and the first steps' microamps also take the OTA near its
current limit. The integration that follows carries the same current through C_int, so SNS_BOT
stays where the reset left it and no charge moves onto the sensor's 20 pF at the switch.

**What was done.** Nothing in the circuit. The criterion holds for trial codes within about
170 nA of the input, which are the only ones whose decision is close, and the early end of a
rejected step keeps INT off the rail, where the virtual ground would really be lost (finding 18 of
the design review). The residual row is met at every corner with at most 59 nA in that run.
