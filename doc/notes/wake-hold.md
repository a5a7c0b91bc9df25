# Wake-up hold longer than the wake-up limit

**Failed.** The plan's sequencer held the integrator in reset for 24 cycles after PD fell and
ignored START meanwhile. With a conversion's own 2 reset cycles, the first decision that depends
on the input came near 27 us, against 20 us; a START during the hold was lost while DONE still
showed the previous result.

**Cause.** The hold was sized for the bias, without the conversion's reset and the PD
synchroniser behind it.

**Fix.** The hold is 13 cycles after the two-flop PD synchroniser. A START edge in power-down or
during the hold is kept, clears DONE at once, and its measurement begins at the end of the hold,
skipping its own first reset cycle because the hold's last cycles already reset the integrator.
`tests/rtl/seq_wake_tb.sv` finds the reset open 16.6 to 17.5 us after PD falls over nine phases of
PD against CLK, and checks the kept START with DONE high beforehand.
