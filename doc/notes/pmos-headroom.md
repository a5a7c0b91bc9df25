# Feedback source 0.9 % low at ss_cold, 0.8 % low at ff_hot

**Failed.** The first cut of the feedback DAC's 2 uA source read 1.9815 uA at ss_cold and
1.9834 uA at ff_hot, against 0.8 % at every corner.

**Cause.** At ss_cold the PMOS threshold is near 1 V, so the bias mirror's gate line VGP sat at
0.43 V and pushed the NMOS cascode below it into triode; the copy device's drain then left the
reference's voltage. At ff_hot the minimum-length power-down clamps leaked a few nA into the gate
lines.

**Fix.** Low-threshold PMOS (`pfet_01v8_lvt`) for the mirror and the source, which lifts VGP to
0.89 V at ss_cold, and clamps of L = 1 um. The source then reads 1.9991, 1.9995 and 2.0110 uA at
tt, ss_cold and ff_hot, and the sink 2.0002, 2.0088 and 1.9905 uA (schematic operating point of the
bias, feedback DAC and array alone, `signoff sim` on a private bench).
