# Count of 1.000 uA one short

**Failed.** The 256-cycle count bench (IDAC off, 1.000 uA from a bench source, ideal 192) read
191 at tt in the CI run of ba49805, on the schematic. Its bitstream held the pattern 1110 for
157 cycles and then changed to 11111100, and INT ended 0.2 V below where it started, one count
of charge on C_int.

**Cause.** A slow drift of INT, and where the conversion happens to end. With input and feedback
balanced exactly, a conversion of 1.000 uA settles into 1110, and the comparator sees INT at
about +16, -7, -83 and -34 mV from VREF at the four strobes. Those levels are not symmetric
about the threshold because SNS_BOT sits at VREF plus I_net over the OTA's gm (917 mV while
sourcing, 894 mV while sinking, about 5.9 kOhm), and INT moves with it. A drift of 7 mV moves the
strobe after the source cycle across the threshold, and the loop changes to the longer pattern
11111100, in which INT swings 0.2 V further. A conversion that ends in that pattern at the wrong
phase leaves one count of charge on C_int.

The charge that each feedback cycle delivers to SNS_BOT, from the output devices' drain currents
(schematic, count deck at tt run by hand with more nodes saved, means over the 1110 cycles up to
cycle 150):

| cycle | bypass on | bypass off |
|---|---|---|
| forced first source | 1.9910 pC | 1.9934 pC |
| source between two sinks | 1.9905 pC | 1.9907 pC |
| sink after a source | 1.9920 pC | 1.9925 pC |
| other sinks | 2.0004 pC | 2.0004 pC |
| source device, total drain current | 1.9985 uA | 1.9989 uA |
| sink device, total drain current | 1.9999 uA | 2.0003 uA |
| INT drift at the strobe after the source, over the conversion | +10.7 mV by cycle 157 | +7.7 mV |
| ones | 191 | 192 |

Over each pair of transitions either side loses about 8 fC to the dump, so the switching
instants of the retime drivers are balanced, and the forced first cycle delivers within 3 fC of a
steady source cycle. With bypass off, the drift of 2.5 fC every four cycles comes from the two
devices' currents (the source 0.06 % low, the sink 0.02 % high), and the count is 192. With
bypass on, the feedback delivers the same charges to within 0.5 fC a cycle, but INT drifts
faster, so the solver's own error (its tolerance is 0.1 % of each device's current) sits in the
integration itself, and the pattern changes.

**Fix.** The count deck sets `bypass=0`. At tt the pattern then stays 1110 to the end, and
nothing needs centring beyond the solver. Across corners the two currents part by up to 1 %, which
moves the count that their ratio alone gives, N (1 uA + I_source) / (I_source + I_sink), by about
half a count either way:

| corner | source | sink | count from the currents | ones |
|---|---|---|---|---|
| tt | 1.9989 uA | 2.0003 uA | 191.98 | 192 |
| ss_cold | 1.9995 uA | 2.0090 uA | 191.56 | 192 |
| ff_hot | 2.0107 uA | 1.9907 uA | 192.61 | 192 |

Every row comes from `signoff sim` of the count bench on this branch (schematic, bypass off). At ss_cold the pattern changes between 1110 and
11111100 three times during the conversion and still ends at 192.
